"""Strategy A study: continuous trim solved per condition and band by a root finder inside ngspice.

    PYTHONPATH=. taskset -c 2-7 .venv/bin/python -m analysis.redesign.a.study_a [--only tt/1.8]

Per condition (tt/ss/ff x 1.8/1.62 V, 27 C), one `solve` run (own folder, num_threads=1, <= 2 at once):
  for band 1 and 2:
    1. scan: trim TRIM_MIN..TRIM_MAX (step TRIM_STEP) of g(trim) = Leq(C1_REF, C2_B) - Leq(C1_REF, C2_A)
       at 100 MHz (the C2 dependence of Leq: zero where the floating-capacitor mode's residue vanishes);
    2. bisection (BISECT_STEPS halvings of the first bracket where g changes sign, inside ngspice:
       `while`/`alter`), the trim is then continuous to TRIM_STEP / 2^BISECT_STEPS;
    3. map at the solved trim: C1 x C2 grid, Zin at 100 MHz.
Then one `rows` run per condition: at the C1 read off the R = 0 contour for 40/60/80 nH (interpolated), a fine
C2 sweep (R = -10, 0, +10 crossings and Leq there), and at the 80 nH point the 10 kHz-5 GHz Zin (SRF, and
an AAA rational fit of Zin and of 1/(Zin + 50) for the poles) and two transient kicks (open, 50 ohm).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from analysis.redesign import core
from analysis.redesign.a import core_a
from analysis.redesign.study import KICK, crossings
from pgflow import ngspice
from pgflow.paths import BUILD

OUT = BUILD / "redesign_a"
CONDITIONS = [(c, v) for c in ("tt", "ss", "ff") for v in ("1.8", "1.62")]
F0 = 100e6
W0 = 2 * np.pi * F0
TRIM_MIN, TRIM_MAX, TRIM_STEP = -60e-6, 200e-6, 10e-6      # > 0 drawn out of v3, < 0 fed in
BISECT_STEPS = 12
C1_REF, C2_A, C2_B = 0.45e-12, 30e-15, 120e-15
C1S = tuple(x * 1e-12 for x in (0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3))
C2S = tuple(x * 1e-15 for x in (5, 10, 20, 30, 45, 70, 100, 150, 220, 330, 500))
C2_FINE = tuple(np.geomspace(3e-15, 600e-15, 60))
TARGETS_NH = (40.0, 60.0, 80.0)
AAA_TOL = 1e-9


def header(corner, vdd):
    return "\n".join([
        f"redesign a {corner} {vdd}", ngspice.lib_line(corner), ".temp 27",
        core.render_subckt(core_a.FETS, core_a.PASSIVES), core.render_bias(core_a.FETS, core_a.BIAS),
        f"VDD vdd 0 {vdd}", f"VDDB vddb 0 {vdd}", "VBAND band 0 0", f"VBANDN bandn 0 {vdd}",
        "XDUT in vdd 0 vbn1 vbn6 vb2 vbp vg3 vtn vtp band bandn gyrator_core_study"]) + "\n"


def set_band(band, vdd):
    on = float(vdd) if band == 2 else 0.0
    return [f"alter VBAND dc = {on}", f"alter VBANDN dc = {float(vdd) - on}"]


# scalars live in the const plot (declared before the first analysis) so that they survive each new ac plot
DECLARE = [f"let {v} = 0" for v in ("la", "lb", "g", "glo", "tr", "trn", "trp", "lo", "hi", "found", "prevg", "n", "k")]
SET_TRIM = ["if tr > 0", "  let trn = tr", "  let trp = 0", "else", "  let trn = 0", "  let trp = -tr", "end",
            "alter ITN dc = $&trn", "alter ITP dc = $&trp"]
# g = Leq(C1_REF, C2_B) - Leq(C1_REF, C2_A) in nH
EVAL_G = [f"alter c.xdut.c1 = {C1_REF:g}", f"alter c.xdut.c2 = {C2_A:g}", f"ac lin 1 {F0:g} {F0:g}",
          f"let la = imag(v(in)) / {W0:.6g} * 1e9", f"alter c.xdut.c2 = {C2_B:g}", f"ac lin 1 {F0:g} {F0:g}",
          f"let lb = imag(v(in)) / {W0:.6g} * 1e9", "let g = lb - la"]


def solve_deck(corner, vdd):
    L = [header(corner, vdd), "IAC 0 in dc 0 ac 1", ".control", *DECLARE]
    for band in (1, 2):
        L += set_band(band, vdd)
        L += [f"let tr = {TRIM_MIN:g}", "let found = 0", "let prevg = 0", "let n = 0",
              f"while tr < {TRIM_MAX + TRIM_STEP / 2:g}", *SET_TRIM, *EVAL_G,
              f"echo SCAN {band} $&tr $&g",
              "if found = 0", "  if n > 0", "    if g * prevg < 0",
              f"      let lo = tr - {TRIM_STEP:g}", "      let hi = tr", "      let found = 1", "      let glo = prevg",
              "    end", "  end", "end",
              "let prevg = g", "let n = n + 1", f"let tr = tr + {TRIM_STEP:g}", "end",
              "if found = 0", f"  let lo = {TRIM_MIN:g}", f"  let hi = {TRIM_MIN:g}", "end",
              "let k = 0", f"while k < {BISECT_STEPS}", "  let tr = (lo + hi) / 2", *SET_TRIM, *EVAL_G,
              "  if g * glo > 0", "    let lo = tr", "  else", "    let hi = tr", "  end", "  let k = k + 1", "end",
              "let tr = (lo + hi) / 2", *SET_TRIM, *EVAL_G, f"echo TRIM {band} $&found $&tr $&g",
              "op", "let idd = -i(vdd) - i(vddb)", f"echo IDD {band} $&idd"]
        for c1 in C1S:
            L.append(f"alter c.xdut.c1 = {c1:g}")
            for c2 in C2S:
                L += [f"alter c.xdut.c2 = {c2:g}", f"ac lin 1 {F0:g} {F0:g}", "let zr = real(v(in))",
                      "let zi = imag(v(in))", f"echo MAP {band} {c1:g} {c2:g} $&zr $&zi"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def parse_solve(text):
    res = {1: dict(map=[]), 2: dict(map=[])}
    for ln in text.splitlines():
        f = ln.split()
        if f[:1] == ["TRIM"]:
            res[int(f[1])].update(found=float(f[2]) > 0.5, trim=float(f[3]), g_nH=float(f[4]))
        elif f[:1] == ["IDD"]:
            res[int(f[1])]["idd_mA"] = float(f[2]) * 1e3
        elif f[:1] == ["MAP"]:
            res[int(f[1])]["map"].append((float(f[2]), float(f[3]), float(f[4]), float(f[5]) / W0 * 1e9))
        elif f[:1] == ["SCAN"]:
            res[int(f[1])].setdefault("scan", []).append((float(f[2]), float(f[3])))
    return res


def r0_contour(mp):
    """(C1, C2, Leq) where R crosses 0 (first crossing in C2, from below) along each C1 line."""
    out = []
    for c1 in sorted({p[0] for p in mp}):
        a = np.array(sorted((p[1], p[2], p[3]) for p in mp if p[0] == c1))
        z = crossings(a[:, 0], a[:, 1], a[:, 2], 0.0)
        if z:
            out.append((c1, *z[0]))
    return out


def c1_for(contour, target_nh):
    """C1 (and C2) on the R = 0 contour where Leq = target (linear interpolation between C1 lines)."""
    for (c1a, c2a, la), (c1b, c2b, lb) in zip(contour, contour[1:]):
        if (la - target_nh) * (lb - target_nh) <= 0 and la != lb:
            t = (target_nh - la) / (lb - la)
            return c1a + t * (c1b - c1a), c2a + t * (c2b - c2a)
    return None


def rows_deck(corner, vdd, picks, check):
    """picks: {target: (band, trim, c1)}; check: (band, trim, c1, c2) for the SRF / poles / kicks."""
    L = [header(corner, vdd), "IAC 0 in dc 0 ac 1 pulse(0 {a:g} 10n 0.1n 0.1n {w:g} 1)".format(
        a=KICK["AMP"], w=KICK["WIDTH"]), "RLOAD in rl 50", "SLOAD rl 0 sw 0 swmod", "VSWC sw 0 0",
        ".model swmod sw vt=0.5 ron=1e-3 roff=1e15", ".control", *DECLARE]
    for tgt, (band, trim, c1) in picks.items():
        L += set_band(band, vdd) + [f"let tr = {trim:.9g}", *SET_TRIM, f"alter c.xdut.c1 = {c1:.6g}"]
        for c2 in C2_FINE:
            L += [f"alter c.xdut.c2 = {c2:.6g}", f"ac lin 1 {F0:g} {F0:g}", "let zr = real(v(in))",
                  "let zi = imag(v(in))", f"echo ROW {tgt:g} {c2:.6g} $&zr $&zi"]
    if check:
        band, trim, c1, c2 = check
        L += set_band(band, vdd) + [f"let tr = {trim:.9g}", *SET_TRIM, f"alter c.xdut.c1 = {c1:.6g}",
                                    f"alter c.xdut.c2 = {c2:.6g}", "ac dec 40 1e4 5e9",
                                    "wrdata zin.txt v(in)", "let zi = imag(v(in))",
                                    "meas ac fsrf when zi=0 fall=last"]
        t = KICK
        for tag, sw in (("open", 0), ("r50", 1)):
            L += [f"alter VSWC dc = {sw}", f"tran {t['TSTEP']:g} {t['TSTOP']:g} 0 {t['TSTEP']:g}",
                  "let adv = abs(v(in) - v(in)[length(v(in))-1])",
                  f"meas tran {tag}_mid max adv from={t['TSTOP'] / 3:g} to={2 * t['TSTOP'] / 3:g}",
                  f"meas tran {tag}_end max adv from={2 * t['TSTOP'] / 3:g} to={t['TSTOP']:g}"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def aaa_poles(z, f, tol=AAA_TOL, mmax=40):
    """Poles of the AAA rational approximant of samples f at points z (Nakatsukasa, Sete, Trefethen 2018)."""
    z, f = np.asarray(z), np.asarray(f)
    mask = np.ones(len(z), bool)
    zj, fj = [], []
    r = np.full(len(z), np.mean(f))
    for _ in range(mmax):
        j = int(np.argmax(np.abs(f - r) * mask))
        zj.append(z[j]); fj.append(f[j]); mask[j] = False
        C = 1.0 / (z[mask, None] - np.array(zj)[None, :])
        A = (f[mask, None] - np.array(fj)[None, :]) * C
        w = np.linalg.svd(A, full_matrices=False)[2].conj()[-1]
        r = f.copy()
        r[mask] = (C @ (w * np.array(fj))) / (C @ w)
        if np.max(np.abs(f - r)) <= tol * np.max(np.abs(f)):
            break
    m = len(zj)
    B = np.eye(m + 1, dtype=complex); B[0, 0] = 0
    E = np.zeros((m + 1, m + 1), dtype=complex)
    E[0, 1:] = w; E[1:, 0] = 1; E[1:, 1:] = np.diag(zj)
    import scipy.linalg
    lam = scipy.linalg.eigvals(E, B)
    lam = lam[np.isfinite(lam)]
    # keep poles inside the fitted band (|p| below 2x the top frequency); report the rightmost
    return lam[np.abs(lam) < 2 * np.max(np.abs(z))]


def run_condition(corner, vdd):
    tag = f"{corner}_{vdd.replace('.', 'p')}"
    r = ngspice.run(solve_deck(corner, vdd), OUT / f"{tag}_solve", "solve")
    sol = parse_solve(r.stdout)
    res = {"bands": {}}
    picks = {}
    for band in (1, 2):
        s = sol[band]
        cont = r0_contour(s["map"])
        s["r0_contour"] = cont
        s["leq_r0_span_nH"] = (min((c[2] for c in cont), default=None), max((c[2] for c in cont), default=None))
        res["bands"][band] = s
    for tgt in TARGETS_NH:
        for band in ((2, 1) if tgt < 60 else (1, 2)):
            c = c1_for(res["bands"][band]["r0_contour"], tgt) if res["bands"][band].get("found") else None
            if c:
                picks[tgt] = (band, res["bands"][band]["trim"], c[0], c[1])
                break
    check = None
    if 80.0 in picks:
        b, t, c1, c2 = picks[80.0]
        check = (b, t, c1, c2)
    res["picks"] = picks
    if not picks:
        res["rows"] = {}
        return res
    rr = ngspice.run(rows_deck(corner, vdd, {k: v[:3] for k, v in picks.items()}, check), OUT / f"{tag}_rows",
                     "rows", allow=(r"fsrf",))
    rows = {}
    for ln in rr.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["ROW"]:
            rows.setdefault(float(f[1]), []).append((float(f[2]), float(f[3]), float(f[4]) / W0 * 1e9))
    res["rows"] = {}
    for tgt, pts in rows.items():
        a = np.array(pts)
        x = {lvl: crossings(a[:, 0], a[:, 1], a[:, 2], lvl) for lvl in (-10.0, 0.0, 10.0)}
        if all(x.values()):
            c2s = [x[l][0][0] for l in (-10.0, 0.0, 10.0)]
            lq = [x[l][0][1] for l in (-10.0, 0.0, 10.0)]
            res["rows"][tgt] = dict(band=picks[tgt][0], trim_uA=picks[tgt][1] * 1e6, c1_pF=picks[tgt][2] * 1e12,
                                    c2_fF=[c * 1e15 for c in c2s], leq_nH=lq,
                                    dleq_pct=(max(lq) - min(lq)) / lq[1] * 100)
        else:
            res["rows"][tgt] = dict(band=picks[tgt][0], c1_pF=picks[tgt][2] * 1e12, miss="R -10/0/+10 not all crossed",
                                    r_span=(float(a[:, 1].min()), float(a[:, 1].max())))
    if check:
        m = rr.measures
        res["srf_GHz"] = m.get("fsrf", float("nan")) / 1e9 if m.get("fsrf") else None
        res["kick"] = {k: m[f"{k}_end"] / m[f"{k}_mid"] for k in ("open", "r50") if m.get(f"{k}_mid")}
        d = np.loadtxt(OUT / f"{tag}_rows" / "zin.txt")
        fz, zz = d[:, 0], d[:, 1] + 1j * d[:, 2]
        s = 2j * np.pi * fz
        p_open = aaa_poles(s, zz)
        p_50 = aaa_poles(s, 1.0 / (zz + 50.0))
        res["pole_fit"] = dict(max_re_open_MHz=float(p_open.real.max() / 2 / np.pi / 1e6),
                               max_re_50_MHz=float(p_50.real.max() / 2 / np.pi / 1e6))
    return res


def report(results):
    out = ["| cond | band: trim uA (found), Idd mA | Leq on R=0 band1 / band2 nH | C1 pF @40 / 80 nH (band) | "
           "C2 fF for -10/0/+10 ohm, Leq shift %: 40 / 60 / 80 nH | SRF GHz @80 | kick open / 50 | pole fit max Re MHz open / 50 |",
           "|---|---|---|---|---|---|---|---|"]
    for (c, v), r in results.items():
        if "error" in r:
            out.append(f"| {c} {v} | failed: {r['error']} | | | | | | |"); continue
        b = r["bands"]
        trims = "; ".join(f"{k}: {b[k]['trim'] * 1e6:+.3f} ({'y' if b[k]['found'] else 'n'}), {b[k]['idd_mA']:.2f}"
                          for k in (1, 2))
        spans = " / ".join("-" if b[k]["leq_r0_span_nH"][0] is None else
                           f"{b[k]['leq_r0_span_nH'][0]:.0f}..{b[k]['leq_r0_span_nH'][1]:.0f}" for k in (1, 2))
        pk = r["picks"]
        c1s = " / ".join(f"{pk[t][2] * 1e12:.3f} (b{pk[t][0]})" if t in pk else "miss" for t in (40.0, 80.0))
        rws = []
        for t in TARGETS_NH:
            x = r["rows"].get(t)
            if x is None:
                rws.append("miss (no R=0 point)")
            elif "miss" in x:
                rws.append(f"miss (R {x['r_span'][0]:.0f}..{x['r_span'][1]:.0f})")
            else:
                rws.append("{:.1f}/{:.1f}/{:.1f}: {:.1f} %".format(*x["c2_fF"], x["dleq_pct"]))
        pf = r.get("pole_fit", {})
        out.append(f"| {c} {v} | {trims} | {spans} | {c1s} | {' ; '.join(rws)} | "
                   f"{'-' if not r.get('srf_GHz') else f'{r[chr(115)+chr(114)+chr(102)+chr(95)+chr(71)+chr(72)+chr(122)]:.2f}'} | "
                   + " / ".join(f"{r.get('kick', {}).get(k, float('nan')):.2f}" for k in ("open", "r50")) + " | "
                   + (f"{pf['max_re_open_MHz']:+.2f} / {pf['max_re_50_MHz']:+.2f}" if pf else "-") + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only")
    a = ap.parse_args(argv)
    conds = CONDITIONS if not a.only else [tuple(a.only.split("/"))]
    workers = max(1, min(2, len(os.sched_getaffinity(0))))
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {cv: ex.submit(run_condition, *cv) for cv in conds}
        for cv, fu in futs.items():
            try:
                results[cv] = fu.result()
            except Exception as e:  # keep the other conditions
                results[cv] = {"error": str(e).splitlines()[0]}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "study_a.json").write_text(json.dumps({f"{c}/{v}": r for (c, v), r in results.items()}, indent=1,
                                                 default=str))
    print(report(results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
