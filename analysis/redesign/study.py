"""Sweep the redesign study core (analysis/redesign/core.py) and print the issue-6 figures per condition.

    PYTHONPATH=. taskset -c 2-7 .venv/bin/python -m analysis.redesign.study            # all 6 conditions
    PYTHONPATH=. .venv/bin/python -m analysis.redesign.study --netlist                 # write core_study.spice only
    PYTHONPATH=. .venv/bin/python -m analysis.redesign.study --only tt/1.8

Per condition (tt/ss/ff x 1.8/1.62 V, 27 C) two ngspice runs, each in its own folder
build/redesign/<corner>_<vdd>_<map|check>/, `set num_threads=1`, at most 2 at a time:
  map    one process loops (control script, `alter`) over band x trim x C1 x C2 and prints Zin at
         100 MHz (Leq = Im Z / w, Rloss = Re Z) and, per band/trim, the supply current Idd =
         I(VDD) + I(VDDB) (every core branch + every bias reference)
  check  at the map point nearest 80 nH with the smallest |Rloss| (Rloss >= 0 preferred): Zin from
         10 kHz to 5 GHz (SRF = highest downward zero crossing of Im Z, Re Z at 1 MHz) and two
         transient kicks (port open, and into 50 ohm): 20 nA x 1 ns pulse into the port, 3 us of
         response; the peak |v(in) - v_end| over the last third against the middle third (growth
         ratio > 1: unstable; the count of simulated periods is fixed, no time limits).
From the map: the R = 0 contour (linear interpolation in C2 along each C1 line), the smallest and
largest Leq on it (any band/trim), and at 40/60/80 nH the C2 span that covers Rloss -10..+10 ohm
with the Leq change over it.  A figure the grid cannot reach is printed as a miss with the
nearest value reached.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis.redesign import core  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "core_study.spice"
OUT = BUILD / "redesign"
CONDITIONS = [(c, v) for c in ("tt", "ss", "ff") for v in ("1.8", "1.62")]
F0 = 100e6
# the map grid (continuous codes sampled; the contours are interpolated between samples)
BANDS = (1, 2)
TRIMS_A = (-40e-6, -20e-6, 0.0, 20e-6, 40e-6)        # > 0 drawn out of v3, < 0 fed into it
C1S_F = tuple(x * 1e-12 for x in (0.2, 0.4, 0.6, 0.8, 1.0, 1.2))
C2S_F = tuple(x * 1e-15 for x in (40, 60, 80, 100, 150, 200, 300))
LEQ_TARGETS_NH = (40.0, 60.0, 80.0)
LEQ_TOL = 0.05                                        # a C1 line within 5 % of the target counts
MAX_PROCS = 2
KICK = dict(AMP=20e-9, WIDTH=1e-9, TSTOP=3e-6, TSTEP=0.1e-9)


def header(corner: str, vdd: str, band: int) -> str:
    on = float(vdd) if band == 2 else 0.0
    return f"""redesign study {corner} {vdd}
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp 27
.include {NETLIST}
{core.render_bias()}
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBAND band 0 {on}
VBANDN bandn 0 {float(vdd) - on}
XDUT in vdd 0 {' '.join(core.PINS[3:])} gyrator_core_study
"""


def map_deck(corner: str, vdd: str) -> str:
    lines = [header(corner, vdd, 1), "IAC 0 in dc 0 ac 1", ".control"]
    for band in BANDS:
        on = float(vdd) if band == 2 else 0.0
        lines += [f"alter VBAND dc = {on}", f"alter VBANDN dc = {float(vdd) - on}"]
        for trim in TRIMS_A:
            lines += [f"alter ITN dc = {max(trim, 0.0):g}", f"alter ITP dc = {max(-trim, 0.0):g}",
                      "op", "let idd = -i(vdd) - i(vddb)",
                      f"echo IDD {band} {trim:g} $&idd"]
            for c1 in C1S_F:
                lines.append(f"alter c.xdut.c1 = {c1:g}")
                for c2 in C2S_F:
                    lines += [f"alter c.xdut.c2 = {c2:g}", f"ac lin 1 {F0:g} {F0:g}",
                              "let zr = real(v(in))", "let zi = imag(v(in))",
                              f"echo PT {band} {trim:g} {c1:g} {c2:g} $&zr $&zi"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_map(text: str) -> tuple[list, dict]:
    pts, idd = [], {}
    for ln in text.splitlines():
        f = ln.split()
        if f[:1] == ["PT"] and len(f) == 7:
            band, trim, c1, c2, zr, zi = int(f[1]), *map(float, f[2:])
            pts.append((band, trim, c1, c2, zr, zi / (2 * np.pi * F0) * 1e9))
        elif f[:1] == ["IDD"] and len(f) == 4:
            idd[(int(f[1]), float(f[2]))] = float(f[3]) * 1e3
    return pts, idd


def lines_by_c1(pts: list) -> dict:
    """(band, trim, c1) -> arrays (c2, R, Leq) sorted by c2."""
    out: dict = {}
    for band, trim, c1, c2, r, leq in pts:
        out.setdefault((band, trim, c1), []).append((c2, r, leq))
    return {k: np.array(sorted(v)) for k, v in out.items()}


def crossings(c2: np.ndarray, r: np.ndarray, leq: np.ndarray, target: float) -> list:
    """(c2, leq) where R crosses target between two samples (linear interpolation)."""
    out = []
    for i in range(len(c2) - 1):
        a, b = r[i] - target, r[i + 1] - target
        if a == 0 or a * b < 0:
            t = a / (a - b)
            out.append((c2[i] + t * (c2[i + 1] - c2[i]), leq[i] + t * (leq[i + 1] - leq[i])))
    return out


def analyse_map(pts: list, idd: dict) -> dict:
    lines = lines_by_c1(pts)
    r0 = []                                  # points on the Rloss = 0 contour
    for (band, trim, c1), a in lines.items():
        for c2, leq in crossings(a[:, 0], a[:, 1], a[:, 2], 0.0):
            r0.append(dict(band=band, trim=trim, c1=c1, c2=c2, leq=leq))
    res: dict = {"rloss_min_ohm": min(p[4] for p in pts), "rloss_max_ohm": max(p[4] for p in pts),
                 "leq_min_any_nH": min(p[5] for p in pts), "leq_max_any_nH": max(p[5] for p in pts),
                 "idd_max_mA": max(idd.values()) if idd else float("nan"),
                 "n_r0_points": len(r0)}
    pos = [p for p in r0 if p["leq"] > 0]
    res["leq_min_r0_nH"] = min((p["leq"] for p in pos), default=None)
    res["leq_max_r0_nH"] = max((p["leq"] for p in pos), default=None)
    # +-10 ohm at 40/60/80 nH: a C1 line whose R=-10 and R=+10 crossings both exist and whose
    # Leq over that C2 span stays within LEQ_TOL of the target at the R=0 crossing
    for tgt in LEQ_TARGETS_NH:
        best = None
        for (band, trim, c1), a in lines.items():
            lo = crossings(a[:, 0], a[:, 1], a[:, 2], -10.0)
            hi = crossings(a[:, 0], a[:, 1], a[:, 2], 10.0)
            z = crossings(a[:, 0], a[:, 1], a[:, 2], 0.0)
            if not (lo and hi and z):
                continue
            leq0 = z[0][1]
            if abs(leq0 - tgt) > LEQ_TOL * tgt:
                continue
            leqs = [lo[0][1], hi[0][1], leq0]
            shift = (max(leqs) - min(leqs)) / leq0 * 100
            cand = dict(band=band, trim=trim, c1=c1, c2_lo=lo[0][0], c2_hi=hi[0][0], shift_pct=shift)
            if best is None or shift < best["shift_pct"]:
                best = cand
        res[f"r10_at_{tgt:g}nH"] = best
    # the point the check run takes: nearest 80 nH, smallest |R|, R >= 0 preferred
    def score(p):
        band, trim, c1, c2, r, leq = p
        return (r < 0, abs(leq - 80.0) / 80.0 + abs(r) / 50.0)
    res["check_point"] = dict(zip(("band", "trim", "c1", "c2", "rloss", "leq"), min(pts, key=score)))
    return res


def check_deck(corner: str, vdd: str, cp: dict) -> str:
    band = cp["band"]
    head = header(corner, vdd, band).replace("gyrator_core_study", f"gyrator_core_study c1={cp['c1']:g} c2={cp['c2']:g}")
    trim = cp["trim"]
    k = KICK
    return head + f"""ITRIMSETN vddb vtn {max(trim, 0.0):g}
ITRIMSETP vtp 0 {max(-trim, 0.0):g}
IAC 0 in dc 0 ac 1 pulse(0 {k['AMP']:g} 10n 0.1n 0.1n {k['WIDTH']:g} 1)
RLOAD in rl 50
SLOAD rl 0 sw 0 swmod
VSWC sw 0 0
.model swmod sw vt=0.5 ron=1e-3 roff=1e15
.control
ac dec 50 1e4 5e9
let zi = imag(v(in))
let zr = real(v(in))
meas ac fsrf when zi=0 fall=last
meas ac rez_1meg find zr at=1e6
meas ac leq_100m find zi at=100e6
tran {k['TSTEP']:g} {k['TSTOP']:g} 0 {k["TSTEP"]:g}
let dv = v(in) - v(in)[length(v(in))-1]
let adv = abs(dv)
meas tran pk_mid max adv from={k['TSTOP'] / 3:g} to={2 * k['TSTOP'] / 3:g}
meas tran pk_end max adv from={2 * k['TSTOP'] / 3:g} to={k['TSTOP']:g}
meas tran pk_all max adv from=10n to={k['TSTOP']:g}
alter VSWC dc = 1
tran {k['TSTEP']:g} {k['TSTOP']:g} 0 {k['TSTEP']:g}
let dv50 = v(in) - v(in)[length(v(in))-1]
let adv50 = abs(dv50)
meas tran pk50_mid max adv50 from={k['TSTOP'] / 3:g} to={2 * k['TSTOP'] / 3:g}
meas tran pk50_end max adv50 from={2 * k['TSTOP'] / 3:g} to={k['TSTOP']:g}
meas tran pk50_all max adv50 from=10n to={k['TSTOP']:g}
.endc
.end
"""


def run_condition(corner: str, vdd: str) -> dict:
    tag = f"{corner}_{vdd.replace('.', 'p')}"
    r = ngspice.run(map_deck(corner, vdd), OUT / f"{tag}_map", "map")
    pts, idd = parse_map(r.stdout)
    n_expect = len(BANDS) * len(TRIMS_A) * len(C1S_F) * len(C2S_F)
    if len(pts) != n_expect:
        raise ngspice.NgspiceError(f"{tag}: {len(pts)} map points printed, {n_expect} expected")
    res = analyse_map(pts, idd)
    res["map"] = pts
    res["idd_mA"] = {f"band{b}_trim{t * 1e6:+.0f}u": v for (b, t), v in idd.items()}
    cp = res["check_point"]
    chk = {}
    try:
        rc = ngspice.run(check_deck(corner, vdd, cp), OUT / f"{tag}_check", "check",
                         allow=(r"fsrf",))
        m = rc.measures
        chk = {k: m.get(k) for k in ("fsrf", "rez_1meg", "pk_mid", "pk_end", "pk_all",
                                     "pk50_mid", "pk50_end", "pk50_all")}
    except ngspice.NgspiceError as e:
        chk = {"error": str(e).splitlines()[0]}
    res["check"] = chk
    return res


def fmt(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def report(results: dict) -> str:
    rows = ["| condition | Leq @R=0 min / max nH | Rloss span on grid ohm | +-10 ohm @40 / 60 / 80 nH: Leq shift % | Idd max mA | check point (band, trim uA, C1 pF, C2 fF): Leq nH, R ohm | SRF GHz | kick growth open / 50 ohm |",
            "|---|---|---|---|---|---|---|---|"]
    for (c, v), r in results.items():
        if "error" in r:
            rows.append(f"| {c} {v} V | run failed: {r['error']} | | | | | | |")
            continue
        sh = " / ".join("miss" if r[f"r10_at_{t:g}nH"] is None else fmt(r[f"r10_at_{t:g}nH"]["shift_pct"])
                        for t in LEQ_TARGETS_NH)
        cp, ck = r["check_point"], r["check"]
        srf = ck.get("fsrf")
        g_open = g_50 = "-"
        if ck.get("pk_mid"):
            g_open = f"{ck['pk_end'] / ck['pk_mid']:.2f}"
        if ck.get("pk50_mid"):
            g_50 = f"{ck['pk50_end'] / ck['pk50_mid']:.2f}"
        rows.append(
            f"| {c} {v} V | {fmt(r['leq_min_r0_nH'])} / {fmt(r['leq_max_r0_nH'])} | "
            f"{fmt(r['rloss_min_ohm'])} .. {fmt(r['rloss_max_ohm'])} | {sh} | {fmt(r['idd_max_mA'], 2)} | "
            f"{cp['band']}, {cp['trim'] * 1e6:+.0f}, {cp['c1'] * 1e12:.1f}, {cp['c2'] * 1e15:.0f}: "
            f"{cp['leq']:.1f}, {cp['rloss']:.1f} | {fmt(srf / 1e9 if srf else None, 2)} | {g_open} / {g_50} |")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", action="store_true", help="write core_study.spice and stop")
    ap.add_argument("--only", help="one condition, e.g. tt/1.8")
    a = ap.parse_args(argv)
    NETLIST.write_text("* gyrator_core_study: issue-6 redesign study (written by analysis/redesign/study.py)\n"
                       + core.render_subckt())
    if a.netlist:
        print(f"wrote {NETLIST}")
        return 0
    conds = CONDITIONS if not a.only else [tuple(a.only.split("/"))]
    workers = max(1, min(MAX_PROCS, len(os.sched_getaffinity(0))))
    results: dict = {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {cv: ex.submit(run_condition, *cv) for cv in conds}
        for cv, fu in futs.items():
            try:
                results[cv] = fu.result()
            except Exception as e:  # report the failure in the table, keep the others
                results[cv] = {"error": str(e).splitlines()[0]}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "study.json").write_text(json.dumps({f"{c}/{v}": r for (c, v), r in results.items()},
                                               indent=1, default=str))
    print(report(results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
