"""Study C: study B's solver (ported, with a reach scan) on the realisable core of core_c.py; the issue-6 rows per condition.

    PYTHONPATH=. taskset -c 4-7 .venv/bin/python -m analysis.redesign.c.study_c --variant final --procs 4
    PYTHONPATH=. taskset -c 4-7 .venv/bin/python -m analysis.redesign.c.study_c --variant final --only tt/1.8
    ... --recheck build/redesign_c/final/study_c.json --rs1 50      (same codes, C1 switch resistance)
    ... --report A.json B.json                                         (merge, print table + rows)

Per condition (tt/ss/ff x 1.8/1.62 V, 27 C), each ngspice run in its own folder under
build/redesign_c/<variant>/, `set num_threads=1` (pgflow.ngspice), --procs runs at a time:

  map     per band: one process loops (`alter`) over trim x C1 x C2, Zin at 100 MHz, Idd per trim.
  solve   per band and C1 line: the C2 crossings of Rloss = -10, 0, +10 ohm and the signed Leq slope;
          the trim where the slope is 0 (flat Leq over the span); C1 for 40 / 60 / 80 nH on that line.
  stab    the trim raised in 3 uA steps until Re Zin >= -40 ohm over 0.1-500 MHz (50-ohm margin),
          then a C1 x C2 map at that trim re-finds C1.
  reach   (study C) target still missed, or C2(-10 ohm) < 40 fF: the trim raised further in 2.5 uA
          steps, a C1 x C2 map each, until the target is reached with C2(-10 ohm) >= 40 fF.
  refine  dense C2 sweep at the exact (band, trim, C1).
  check   at Rloss 0 and +10 ohm of each target: Zin 10 kHz - 5 GHz (SRF, vector fit of Zin and of
          1/(Zin + 50), analysis/redesign/b/polefit.py) and a 1 uA x 1 ns kick, open and into 50 ohm.
Writes build/redesign_c/<variant>/study_c.json (and build/redesign_c/study_c.json for `final`), prints the
table (study-B format) and the rows.  Counts only, no time limits.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[3]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis.redesign.b import polefit  # noqa: E402
from analysis.redesign.c import core_c, sim_c, variants  # noqa: E402
from pgflow import ngspice  # noqa: E402

CONDITIONS = [(c, v) for c in ("tt", "ss", "ff") for v in ("1.8", "1.62")]
BANDS = (1, 2)
TRIMS_A = tuple(x * 1e-6 for x in range(-120, 61, 10))     # > 0 drawn out of v3, < 0 fed into it
C1S_F = tuple(x * 1e-12 for x in (0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0))
C2S_F = tuple(x * 1e-12 for x in (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4,
                                   0.5, 0.6, 0.8, 1.0, 1.3, 1.7, 2.2))
TARGETS_NH = (40.0, 60.0, 80.0)
R_SPAN = 10.0
N_C2_REFINE = 41
KICK = dict(AMP=1e-6, WIDTH=1e-9, TSTOP=1e-6, TSTEP=0.2e-9)
MAX_PROCS = 2


def tag_of(corner: str, vdd: str) -> str:
    return f"{corner}_{vdd.replace('.', 'p')}"


# ---------------------------------------------------------------- map + solve
def crossing(x: np.ndarray, r: np.ndarray, leq: np.ndarray, target: float):
    """First C2 where Rloss crosses target (rising or falling), with Leq there; None if not."""
    for i in range(len(x) - 1):
        a, b = r[i] - target, r[i + 1] - target
        if a == 0 or a * b < 0:
            t = a / (a - b)
            return x[i] + t * (x[i + 1] - x[i]), leq[i] + t * (leq[i + 1] - leq[i])
    return None


def line_figures(c2, r, leq) -> dict | None:
    lo, z, hi = (crossing(c2, r, leq, t) for t in (-R_SPAN, 0.0, R_SPAN))
    if not (lo and z and hi):
        return None
    return dict(c2_lo=lo[0], c2_0=z[0], c2_hi=hi[0], l_lo=lo[1], l0=z[1], l_hi=hi[1],
                slope=(hi[1] - lo[1]) / z[1])


def solve_band(arr: np.ndarray) -> dict:
    """Per C1: the trim where the signed Leq slope over the +-10 ohm span crosses 0, and Leq there."""
    per_c1 = {}
    for c1 in C1S_F:
        figs = []
        for trim in TRIMS_A:
            sel = arr[(arr[:, 0] == trim) & (arr[:, 1] == c1)]
            sel = sel[np.argsort(sel[:, 2])]
            f = line_figures(sel[:, 2], sel[:, 3], sel[:, 4])
            figs.append((trim, f))
        roots = []
        for (t0, f0), (t1, f1) in zip(figs, figs[1:]):
            if f0 and f1 and f0["slope"] * f1["slope"] <= 0 and f0["slope"] != f1["slope"]:
                u = f0["slope"] / (f0["slope"] - f1["slope"])
                roots.append(dict(trim=t0 + u * (t1 - t0),
                                  **{k: f0[k] + u * (f1[k] - f0[k]) for k in f0 if k != "slope"}))
        if roots:
            # several roots: the one with the smallest Leq change is the flat point we want
            per_c1[c1] = min(roots, key=lambda q: abs(q["l_hi"] - q["l_lo"]) / q["l0"])
    return per_c1


def target_point(per_c1: dict, l_target: float):
    """Interpolate C1 (and trim) for Leq0 = l_target along the flat-trim line; None if out of range."""
    c1s = sorted(per_c1)
    for a, b in zip(c1s, c1s[1:]):
        la, lb = per_c1[a]["l0"], per_c1[b]["l0"]
        if (la - l_target) * (lb - l_target) <= 0 and la != lb:
            u = (l_target - la) / (lb - la)
            q = {k: per_c1[a][k] + u * (per_c1[b][k] - per_c1[a][k]) for k in per_c1[a]}
            q["c1"] = a + u * (b - a)
            return q
    return None


def choose_points(solved: dict) -> dict:
    """For each target: band 1 where it reaches, else band 2 (40 nH prefers band 2)."""
    out = {}
    for tgt in TARGETS_NH:
        order = tuple(sorted(BANDS, reverse=tgt <= 40.0))
        for band in order:
            q = target_point(solved[band], tgt)
            if q is not None:
                out[tgt] = dict(band=band, **q)
                break
        else:
            # nearest reachable Leq0 on any flat line, for the miss row
            near = [(abs(v["l0"] - tgt), band, c1, v) for band in BANDS for c1, v in solved[band].items()]
            # nearest flat point: the stability step moves the trim and may still reach the target
            out[tgt] = None if not near else dict(flat_miss=True, band=min(near)[1], c1=min(near)[2],
                                                   **{k: v for k, v in min(near)[3].items() if k != "c1"})
    return out


# ---------------------------------------------------------------- 50-ohm margin: trim scan
STAB_STEPS_A = tuple(x * 1e-6 for x in range(0, 61, 3))   # added to the flat trim (k lowered)
MIN_RE_LIMIT = -50.0 + 10.0    # Re Zin + 50 >= 10 ohm at every frequency: Zin + 50 positive real,
                               # so (with the open port stable) the 50-ohm port has no RHP pole


def stability_trim(d, corner: str, vdd: str, tgt: float, q: dict) -> dict:
    """Smallest trim >= the flat trim whose Zin keeps Re Zin >= MIN_RE_LIMIT over 0.1-500 MHz
    at the flat point's C1 and at its C2 of Rloss 0 and +10 ohm (linear between scan steps)."""
    trims = [q["trim"] + d for d in STAB_STEPS_A]
    run_dir = d.out / f"{tag_of(corner, vdd)}_stab{tgt:g}"
    lines = [d.header(corner, vdd, band=q["band"]), "IAC 0 in dc 0 ac 1", ".control",
             f"alter c.xdut.c1 = {q['c1']:g}"]
    for i, t in enumerate(trims):
        lines += d.trim_lines(t)
        for j, c2 in enumerate((q["c2_0"], q["c2_hi"])):
            lines += [*d.cap_lines(q["c1"], c2), "ac dec 20 1e5 5e8",
                      "let rr = real(v(in))", "let mr = minimum(rr)", f"echo MINRE {i} {j} $&mr",
                      "destroy all"]
    lines += [".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", run_dir, "stab")
    minre = {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["MINRE"] and len(f) == 4:
            minre.setdefault(int(f[1]), []).append(float(f[3]))
    worst = [min(minre[i]) for i in range(len(trims))]
    for i in range(len(trims)):
        if worst[i] >= MIN_RE_LIMIT:
            if i == 0:
                return dict(trim=trims[0], min_re=worst[0], scan=list(zip(trims, worst)))
            u = (MIN_RE_LIMIT - worst[i - 1]) / (worst[i] - worst[i - 1])
            return dict(trim=trims[i - 1] + u * (trims[i] - trims[i - 1]), min_re=MIN_RE_LIMIT,
                        scan=list(zip(trims, worst)))
    return dict(trim=None, min_re=max(worst), scan=list(zip(trims, worst)))


def solve_at_trim(d, corner: str, vdd: str, tgt: float, band: int, trim: float) -> dict | None:
    """C1 x C2 map at one trim: C1 for Leq = tgt at Rloss 0 (linear in C1), with its crossings."""
    pts = [(trim, a, b) for a in C1S_F for b in C2S_F]
    arr, _ = sim_c.run_points(d, corner, vdd, pts, f"fixed{tgt:g}", band=band)
    per_c1 = {}
    for c1 in C1S_F:
        sel = arr[arr[:, 1] == c1]
        f = line_figures(sel[:, 2], sel[:, 3], sel[:, 4])
        if f:
            per_c1[c1] = dict(trim=trim, **{k: v for k, v in f.items() if k != "slope"})
    q = target_point(per_c1, tgt)
    return None if q is None else dict(band=band, **q)


# ---------------------------------------------------------------- reach: trim past the stability trim
REACH_STEPS_A = tuple(x * 1e-6 for x in np.arange(0.0, 30.01, 2.5))
C1_REACH_F = tuple(x * 1e-12 for x in (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0))
C2_MIN_F = 40e-15      # a switched bank's all-off residual: C2 at Rloss -10 ohm must stay above it


def reach_scan(d, corner: str, vdd: str, tgt: float, band: int, trim0: float) -> dict | None:
    """Target not reached at the stability trim: raise the trim further (k lower: Leq falls, the open
    and 50-ohm margins grow, the Leq change over the C2 span grows) in REACH_STEPS_A; at each trim a
    C1 x C2 map; the first trim where Leq = tgt at Rloss 0 with C2(-10 ohm) >= C2_MIN_F."""
    trims = [trim0 + x for x in REACH_STEPS_A]
    pts = [(t, a, b) for t in trims for a in C1_REACH_F for b in C2S_F]
    arr, _ = sim_c.run_points(d, corner, vdd, pts, f"reach{tgt:g}", band=band)
    for t in trims:
        per_c1 = {}
        for c1 in C1_REACH_F:
            sel = arr[(arr[:, 0] == t) & (arr[:, 1] == c1)]
            sel = sel[np.argsort(sel[:, 2])]
            f = line_figures(sel[:, 2], sel[:, 3], sel[:, 4])
            if f and f["c2_lo"] >= C2_MIN_F:
                per_c1[c1] = dict(trim=t, **{k: v for k, v in f.items() if k != "slope"})
        q = target_point(per_c1, tgt)
        if q is not None:
            return dict(band=band, reach=True, **q)
    return None


# ---------------------------------------------------------------- refine (dense C2 at the exact point)
def refine(d, corner: str, vdd: str, pts: dict) -> dict:
    """Dense C2 sweep at each target's exact (band, trim, C1), both bands in one process."""
    out = {}
    for band in BANDS:
        mine = {t: q for t, q in pts.items() if q and not q.get("miss") and q["band"] == band}
        if not mine:
            continue
        plist, owner = [], []
        for tgt, q in mine.items():
            c2s = np.linspace(0.5 * q["c2_lo"], 1.6 * q["c2_hi"], N_C2_REFINE)
            plist += [(q["trim"], q["c1"], c2) for c2 in c2s]
            owner += [tgt] * len(c2s)
        arr, idd = sim_c.run_points(d, corner, vdd, plist, f"refine{band}", band=band)
        for tgt in mine:
            sel = arr[np.array(owner) == tgt]
            f = line_figures(sel[:, 2], sel[:, 3], sel[:, 4])
            out[tgt] = dict(band=band, trim=mine[tgt]["trim"], c1=mine[tgt]["c1"], figs=f,
                            idd_mA=idd[min(idd, key=lambda t: abs(t - mine[tgt]["trim"]))])
    return out


# ---------------------------------------------------------------- check (AC sweep, pole fit, kick)
def check(d, corner: str, vdd: str, ref: dict) -> dict:
    """Per band one process: for each point (R 0 and +10 of each target) AC 10k-5G and two kicks."""
    res = {}
    k = KICK
    for band in BANDS:
        pts = [(tgt, which, r) for tgt, r in ref.items() if r["band"] == band and r["figs"]
               for which in ("0", "hi")]
        if not pts:
            continue
        run_dir = d.out / f"{tag_of(corner, vdd)}_check{band}"
        lines = [d.header(corner, vdd, band=band),
                 f"IAC 0 in dc 0 ac 1 pulse(0 {k['AMP']:g} 10n 0.1n 0.1n {k['WIDTH']:g} 1)",
                 # 50 ohm to the port's own DC level (a 50-ohm source at the operating point)
                 "RLOAD in rl 50", "SLOAD rl vl sw 0 swmod", "VSWC sw 0 0", "VLOAD vl 0 0",
                 ".model swmod sw vt=0.5 ron=1e-3 roff=1e15", ".control"]
        for i, (tgt, which, r) in enumerate(pts):
            f = r["figs"]
            c2 = f["c2_0"] if which == "0" else f["c2_hi"]
            lines += d.trim_lines(r["trim"]) + [
                *d.cap_lines(r["c1"], c2), "alter VSWC dc = 0",
                "op", "let vin0 = v(in)", "alter VLOAD dc = $&vin0", "destroy all",
                "ac dec 40 1e4 5e9", ngspice.wrdata_lines(f"z{i}.txt", ["v(in)"]).strip(),
                f"tran {k['TSTEP']:g} {k['TSTOP']:g} 0 {k['TSTEP']:g}",
                "let dv = abs(v(in) - v(in)[length(v(in))-1])",
                f"meas tran pa{i} max dv from=10n to={k['TSTOP'] / 2:g}",
                f"meas tran pb{i} max dv from={k['TSTOP'] / 2:g} to={k['TSTOP']:g}",
                "alter VSWC dc = 1",
                f"tran {k['TSTEP']:g} {k['TSTOP']:g} 0 {k['TSTEP']:g}",
                "let dv = abs(v(in) - v(in)[length(v(in))-1])",
                f"meas tran qa{i} max dv from=10n to={k['TSTOP'] / 2:g}",
                f"meas tran qb{i} max dv from={k['TSTOP'] / 2:g} to={k['TSTOP']:g}",
                "destroy all"]
        lines += [".endc", ".end"]
        r = ngspice.run("\n".join(lines) + "\n", run_dir, "check")
        m = r.measures
        for i, (tgt, which, rr) in enumerate(pts):
            tb = ngspice.read_wrdata(run_dir / f"z{i}.txt")
            f_hz, z = tb.data[:, 0], tb.col("v(in)")
            w = 2 * np.pi * f_hz
            i100 = int(np.argmin(abs(f_hz - 1e8)))
            # SRF: highest downward zero crossing of Im Z
            im = z.imag
            dn = [j for j in range(len(im) - 1) if im[j] > 0 >= im[j + 1]]
            srf = None
            if dn:
                j = dn[-1]
                srf = f_hz[j] + im[j] / (im[j] - im[j + 1]) * (f_hz[j + 1] - f_hz[j])
            fits = {}
            for name, h in (("open", z), ("r50", 1.0 / (z + 50.0))):
                fit = polefit.vector_fit(f_hz, h, n_poles=20)
                rhp = polefit.rhp_poles(fit, f_max_hz=5e9)
                fits[name] = dict(rel_err=fit["rel_err"],
                                  max_re_hz=float(max(p.real for p in fit["poles"]) / (2 * np.pi)),
                                  rhp_hz=[(p.real / (2 * np.pi), p.imag / (2 * np.pi)) for p in rhp])
            res[(tgt, which)] = dict(
                band=band, leq_100M_nH=float(z[i100].imag / w[i100] * 1e9), r_100M=float(z[i100].real),
                srf_hz=srf, z_lf=float(z[0].real), fits=fits,
                kick_open=m[f"pb{i}"] / m[f"pa{i}"], kick_50=m[f"qb{i}"] / m[f"qa{i}"])
    return res


# ---------------------------------------------------------------- one condition
def run_condition(d, corner: str, vdd: str) -> dict:
    out: dict = {"idd_mA": {}}
    solved = {}
    for band in BANDS:
        pts = [(t, a, b) for t in TRIMS_A for a in C1S_F for b in C2S_F]
        arr, idd = sim_c.run_points(d, corner, vdd, pts, f"map{band}", band=band)
        solved[band] = solve_band(arr)
        out["idd_mA"][band] = idd
    out["flat_lines"] = {band: {f"{c1 * 1e12:.2f}": v for c1, v in s.items()} for band, s in solved.items()}
    chosen = choose_points(solved)
    out["chosen_flat"] = chosen
    # the flat trim puts the mode where it can leave Re Zin below -50 ohm: move the trim up to the
    # 50-ohm margin, then re-solve C1 (and C2) for the target at that trim
    out["stab"] = {}
    for tgt, q in list(chosen.items()):
        if not q or q.get("miss"):
            continue
        st = stability_trim(d, corner, vdd, tgt, q)
        out["stab"][tgt] = st
        if st["trim"] is not None and (st["trim"] > q["trim"] or q.get("flat_miss")):
            q2 = solve_at_trim(d, corner, vdd, tgt, q["band"], st["trim"])
            chosen[tgt] = q2 if q2 is not None else dict(miss=True, band=q["band"], **{
                k: v for k, v in q.items() if k not in ("band",)})
        elif q.get("flat_miss"):
            chosen[tgt] = dict(q, miss=True)
        c = chosen[tgt]
        if c.get("miss") or c.get("c2_lo", 1.0) < C2_MIN_F:
            t0 = st["trim"] if st["trim"] is not None else q["trim"]
            q3 = reach_scan(d, corner, vdd, tgt, q["band"], t0)
            if q3 is not None:
                chosen[tgt] = q3
    out["chosen"] = chosen
    ref = refine(d, corner, vdd, chosen)
    out["refined"] = ref
    out["check"] = {f"{t:g}_{w}": v for (t, w), v in check(d, corner, vdd, ref).items()}
    return out


def recheck_condition(d, corner: str, vdd: str, old: dict) -> dict:
    """The chosen (band, trim, C1) of an earlier run, re-refined and re-checked on design d."""
    chosen = {float(t): q for t, q in old["chosen"].items()}
    out = {"idd_mA": old.get("idd_mA", {}), "chosen": chosen, "recheck_of": True}
    ref = refine(d, corner, vdd, chosen)
    out["refined"] = ref
    out["check"] = {f"{t:g}_{w}": v for (t, w), v in check(d, corner, vdd, ref).items()}
    return out


# ---------------------------------------------------------------- report
def fmt(x, nd=1, scale=1.0):
    return "-" if x is None else f"{x * scale:.{nd}f}"


def stable_text(c: dict) -> str:
    if not c:
        return "-"
    fo, f5 = c["fits"]["open"], c["fits"]["r50"]
    po = "RHP" if fo["rhp_hz"] else "ok"
    p5 = "RHP" if f5["rhp_hz"] else "ok"
    return f"fit {po}/{p5}, kick {c['kick_open']:.2f}/{c['kick_50']:.2f}"


def report(results: dict) -> str:
    rows = ["| condition | target nH | band | trim uA | C1 pF | C2 @ -10 / 0 / +10 ohm fF | Leq @ -10 / 0 / +10 nH | Leq change % | Idd mA | stability R0 (open/50) | stability R+10 (open/50) | SRF GHz (R0 / R+10) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, v), r in results.items():
        if "error" in r:
            rows.append(f"| {c} {v} V | run failed: {r['error']} |" + " |" * 10)
            continue
        for tgt in TARGETS_NH:
            ref = r["refined"].get(tgt)
            ch = r["chosen"].get(tgt)
            if ref is None or ref["figs"] is None:
                near = "-" if not ch else f"nearest {ch['l0']:.1f} nH at C1 {ch['c1'] * 1e12:.2f} (band {ch['band']})"
                rows.append(f"| {c} {v} V | {tgt:g} | miss: {near} |" + " |" * 9)
                continue
            f = ref["figs"]
            ls = (f["l_lo"], f["l0"], f["l_hi"])
            chg = (max(ls) - min(ls)) / f["l0"] * 100
            k0 = r["check"].get(f"{tgt:g}_0")
            kh = r["check"].get(f"{tgt:g}_hi")
            srf = f"{fmt(k0 and k0['srf_hz'], 2, 1e-9)} / {fmt(kh and kh['srf_hz'], 2, 1e-9)}"
            rows.append(
                f"| {c} {v} V | {tgt:g} | {ref['band']} | {ref['trim'] * 1e6:+.1f} | {ref['c1'] * 1e12:.3f} | "
                f"{f['c2_lo'] * 1e15:.0f} / {f['c2_0'] * 1e15:.0f} / {f['c2_hi'] * 1e15:.0f} | "
                f"{ls[0]:.1f} / {ls[1]:.1f} / {ls[2]:.1f} | {chg:.1f} | {ref['idd_mA']:.2f} | "
                f"{stable_text(k0)} | {stable_text(kh)} | {srf} |")
    return "\n".join(rows)


def rows(results: dict) -> str:
    """The issue's rows over every condition: met / not met with the worst figure and where."""
    miss, chg, srf, idd, stab, banks = [], [], [], [], [], []
    for (c, v), r in results.items():
        where = f"{c} {v}"
        if "error" in r:
            miss.append(f"{where}: run failed")
            continue
        used = set()
        for tgt in TARGETS_NH:
            ref = r["refined"].get(tgt)
            if ref is None or ref["figs"] is None:
                miss.append(f"{where} {tgt:g} nH")
                continue
            f = ref["figs"]
            ls = (f["l_lo"], f["l0"], f["l_hi"])
            chg.append(((max(ls) - min(ls)) / f["l0"] * 100, f"{where} {tgt:g} nH"))
            used.add(ref["band"])
            idd.append((ref["idd_mA"], f"{where} {tgt:g} nH band {ref['band']}"))
            banks.append((f["c2_lo"] * 1e15, ref["c1"] * 1e12, f["c2_hi"] * 1e15, f"{where} {tgt:g} nH"))
            for w in ("0", "hi"):
                k = r["check"].get(f"{tgt:g}_{w}")
                if not k:
                    stab.append((False, f"{where} {tgt:g} {w}: not checked"))
                    continue
                ok = (not k["fits"]["open"]["rhp_hz"] and not k["fits"]["r50"]["rhp_hz"]
                      and k["kick_open"] < 1 and k["kick_50"] < 1)
                stab.append((ok, f"{where} {tgt:g} nH R{'0' if w == '0' else '+10'}: {stable_text(k)}"))
                if tgt == 80.0:
                    srf.append((k["srf_hz"] or 0.0, f"{where} R{'0' if w == '0' else '+10'}"))
        for band, tab in r.get("idd_mA", {}).items():   # every trim of the map, every band code
            if tab:
                m = max(tab.values())
                idd.append((m, f"{where} band {band} (map max over trims)"))
    out = ["| row | limit | status |", "|---|---|---|"]
    out.append(f"| 40 / 80 nH at Rloss 0 (and 60) | every condition | "
               f"{'**met**' if not miss else 'not met: ' + ', '.join(miss)} |")
    if chg:
        w = max(chg)
        out.append(f"| Leq change over -10..+10 ohm | <= 10 % (aim 8.5) | {'**met**' if w[0] <= 10 else 'not met'}: "
                   f"worst {w[0]:.1f} % at {w[1]}; > 8.5 %: {', '.join(f'{x:.1f} ({n})' for x, n in chg if x > 8.5) or 'none'} |")
    if srf:
        w = min(srf)
        out.append(f"| SRF at 80 nH, R 0 and +10 | >= 1 GHz (aim 1.05) | {'**met**' if w[0] >= 1e9 else 'not met'}: "
                   f"lowest {w[0] / 1e9:.3f} GHz at {w[1]} |")
    if idd:
        w = max(idd)
        out.append(f"| Idd, every branch | <= 4 mA (aim 3.85) | {'**met**' if w[0] <= 4 else 'not met'}: "
                   f"highest {w[0]:.3f} mA at {w[1]} |")
    bad = [n for ok, n in stab if not ok]
    out.append(f"| stable open and into 50 ohm at R 0 / +10 | fit and kick | "
               f"{'**met** (' + str(len(stab)) + ' points)' if not bad else 'not met: ' + '; '.join(bad)} |")
    if banks:
        lo = min(banks)
        c1m = max(banks, key=lambda b: b[1])
        c2m = max(banks, key=lambda b: b[2])
        ok = lo[0] >= 40 and c1m[1] <= 5 and c2m[2] <= 2500
        out.append(f"| banks: C2 >= 40 fF, C1 <= 5 pF, C2 <= 2.5 pF | | {'**met**' if ok else 'not met'}: "
                   f"C2 min {lo[0]:.0f} fF ({lo[3]}), C1 max {c1m[1]:.3f} pF ({c1m[3]}), C2 max {c2m[2]:.0f} fF ({c2m[3]}) |")
    return "\n".join(out)


def main(argv=None) -> int:
    global BANDS, C1S_F, MIN_RE_LIMIT, TRIMS_A, C2S_F
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", help="conditions, comma separated, e.g. tt/1.8,ss/1.62")
    ap.add_argument("--variant", default="c", help="design variant (analysis/redesign/c/variants.py)")
    ap.add_argument("--grid", default="c", help="b: study B's C1 grid; c: with C1 down to 0.3 pF")
    ap.add_argument("--margin", type=float, default=None, help="min Re Zin (ohm) of the 50-ohm step")
    ap.add_argument("--procs", type=int, default=MAX_PROCS)
    ap.add_argument("--rs1", type=float, default=None, help="series R (ohm) of C1 (its bank switches)")
    ap.add_argument("--rs2", type=float, default=None, help="series R (ohm) of C2 (RS2 + its switches)")
    ap.add_argument("--recheck", help="a study_c JSON: keep its chosen (band, trim, C1), refine + check only")
    ap.add_argument("--report", nargs="+", help="study_c JSON files: merge (later wins), write study_c.json "
                                                 "beside the first, print the table and the rows")
    a = ap.parse_args(argv)
    if a.report:
        merged: dict = {}
        for fn in a.report:
            merged.update({k: v for k, v in json.loads(Path(fn).read_text()).items() if "error" not in v})
        res = {}
        for cond in (f"{c}/{v}" for c, v in CONDITIONS):
            if cond not in merged:
                continue
            r = merged[cond]
            for key in ("refined", "chosen"):
                if key in r:
                    r[key] = {float(t): x for t, x in r[key].items()}
            res[tuple(cond.split("/"))] = r
        (Path(a.report[0]).parent / "study_c.json").write_text(
            json.dumps({f"{c}/{v}": r for (c, v), r in res.items()}, indent=1, default=str))
        print(report(res))
        print()
        print(rows(res))
        return 0
    d = variants.get(a.variant)
    if a.rs1 is not None:
        d.rs1 = max(a.rs1, 1e-3)
        d.name = f"{d.name}_rs1_{a.rs1:g}"
    if a.rs2 is not None:
        d.rs2 = max(a.rs2, 1e-3)
        d.name = f"{d.name}_rs2_{a.rs2:g}"
    d.write_netlist()
    BANDS = tuple(sorted(d.band_pins))
    if a.grid == "c":
        C1S_F = tuple(x * 1e-12 for x in (0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0))
    if getattr(d, "trims", None):
        TRIMS_A = d.trims
    if getattr(d, "c2s", None):
        C2S_F = d.c2s
    if a.margin is not None:
        MIN_RE_LIMIT = a.margin
    conds = CONDITIONS if not a.only else [tuple(x.split("/")) for x in a.only.split(",")]
    workers = max(1, min(a.procs, len(os.sched_getaffinity(0))))
    results: dict = {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        if a.recheck:
            old = json.loads(Path(a.recheck).read_text())
            futs = {cv: ex.submit(recheck_condition, d, *cv, old[f"{cv[0]}/{cv[1]}"]) for cv in conds}
        else:
            futs = {cv: ex.submit(run_condition, d, *cv) for cv in conds}
        for cv, fu in futs.items():
            try:
                results[cv] = fu.result()
            except Exception as e:  # keep the other conditions; the row says what failed
                results[cv] = {"error": str(e).splitlines()[0]}
    d.out.mkdir(parents=True, exist_ok=True)
    name = "study_c.json" if not a.only else f"study_c_{'_'.join(tag_of(*c) for c in conds)}.json"
    if a.variant == "final":
        (Path(__file__).parent / "core_c.spice").write_text(
            "* gyrator_core_c: study-C subckt (written by analysis/redesign/c/study_c.py from core_c.py)\n"
            + core_c.render_subckt())
    if a.variant == "final" and not a.only and not a.recheck and a.rs1 is None and a.rs2 is None:
        (sim_c.ROOT / "study_c.json").write_text(json.dumps({f"{c}/{v}": r for (c, v), r in results.items()},
                                                            indent=1, default=str))
    (d.out / name).write_text(json.dumps({f"{c}/{v}": r for (c, v), r in results.items()},
                                         indent=1, default=str))
    print(report(results))
    print()
    print(rows(results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
