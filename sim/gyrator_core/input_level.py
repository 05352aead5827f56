"""Input-level bench of gyrator_core (issue 6, deliverable 3; stretch row p5pct_dBm).

    PYTHONPATH=. taskset -c 0-1 .venv/bin/python sim/gyrator_core/input_level.py [--only tt/1.8]
        [--workers 2] [--netlist PATH] [--maps PATH] [--out DIR]
        (--only keeps the other conditions of the json; --out: run folders and dev outputs under DIR)

Per condition (spec binding corners x supplies, 27 C) at the 60 nH / Rloss 0 point of
build/gyrator_core/maps.json (band, trim, C1, C2): a 100 MHz sine from a 50 ohm source of available
power P into the port, DC-blocked (tests/cases/input_level.spice).  P steps from P_MIN_DBM in
P_STEP_DB steps, N_LEVELS levels (counted), in ONE transient (each level held NPER_LEVEL periods);
per level the fundamental of V(in) and of the port current over the level's last NMEAS periods
(Fourier on a uniform grid of whole periods, benches.fourier) gives Z(P) and Leq(P).
The 5 % point: the lowest P where |Leq(P) / Leq(small) - 1| >= LEQ_SHIFT, Leq(small) the lowest
level's, interpolated linearly in dB between the levels around the first crossing.  A level whose
two half-windows disagree (settle_ok) is "unsettled": the scan stops there; a condition whose lowest
level does not settle (an oscillating port) has no figure ("missing", said so).  When no level
reaches the shift, the figure is the highest level swept, marked `above_sweep` (a lower bound).

Where the sweep stops (CI time; the figure is unchanged): above the 5 % point the port leaves its
small-signal state (Rloss ~ +150 ohm, unsettled levels), and those levels cost most of the transient.
So a short PROBE transient first (PROBE_LEVELS, on the same grid, same deck, NPER_LEVEL periods each)
extrapolates the shift |Leq / Leq(P_MIN) - 1| from its two top levels as a power law in P (log shift
linear in dB) to a predicted 5 % point (core C, tt 1.8 V: -30.9 dBm predicted, -30.2 measured); the MAIN transient is the same sweep as before (P_MIN_DBM upwards in P_STEP_DB steps)
truncated STOP_AFTER_DB above the prediction.  A transient is causal: its levels are the full sweep's
levels.  When the truncated sweep neither crosses nor hits an unsettled level, the full sweep is run
(FALLBACK, counted), so the figure is the one the full sweep gives; a probe that does not settle or
whose shift does not grow gives no prediction: the full sweep.

Independent check: the small-signal AC Leq at the same operating point (the same deck, an AC solve
before the transient) against the lowest level's transient Leq, within benches.LEQ_REL_TOL.

Writes build/gyrator_core/input_level.json (per condition: the code, the levels with Leq, Rloss,
settling, the 5 % point, the AC check) and figures.json "schematic"/<corner>/<supply>/p5pct_dBm
(merged, atomic; only conditions with a figure and a passing AC check).
Exit 0 when every condition gave a figure that passed its AC check or is missing for a reason the
design gives (no 60 nH code in the maps; a port that does not settle at the lowest level), said so;
1 on a tool or evaluation failure or an AC disagreement.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
for _p in (REPO, HERE):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import benches as B  # noqa: E402
import dut as D  # noqa: E402
import maps as MP  # noqa: E402
import mc  # noqa: E402  (nominal_point, header, merge_figures, write_json_atomic)
from pgflow import ngspice  # noqa: E402

OUT = D.BUILD / D.CELL
RUNS = OUT / "mc" / "input_level"       # this helper's run folders (build/gyrator_core/mc/)
JSON_OUT = OUT / "input_level.json"
ROW_ID = "p5pct_dBm"
VIEW = "schematic"
TARGET_NH = 60.0              # the code: the maps' 60 nH / Rloss 0 point (the Monte Carlo target)

LEQ_SHIFT = 0.05              # the row's "5 % Leq shift" (the figure's definition, not a limit)
RSRC_OHM = 50.0               # generator impedance (available power is defined into it)
CBLK_F = 1e-9                 # DC block: 1.6 ohm at 100 MHz; a port DC shift settles in ~RC = tens of ns
P_MIN_DBM, P_STEP_DB, N_LEVELS = -50.0, 2.0, 29      # -50 .. +6 dBm (counted)
NPER_LEVEL = 100              # periods per level
NMEAS = 20                    # evaluated periods at the end of each level
PPP = 100                     # max time step = 1/PPP period (trapezoid error ~(2 pi / PPP)^2 / 12 = 3e-4)
RELTOL = 1e-4
SETTLE_TOL = B.SETTLE_TOL     # |Z(first half) - Z(second half)| <= tol |Z|
MAX_WORKERS = 2
# the probe transient: levels on the sweep's grid (the first is P_MIN_DBM, the reference); the main
# sweep stops STOP_AFTER_DB above the predicted 5 % point (two levels: the crossing's bracket and one
# more: the prediction may sit up to STOP_AFTER_DB - P_STEP_DB below the crossing); on the cores
# measured the crossing sat 6-10 dB above the top probe level
PROBE_LEVELS = (-50.0, -44.0, -38.0)
STOP_AFTER_DB = 4.0


class InputLevelError(RuntimeError):
    """The bench could not give a figure (fail closed)."""


def levels_dbm() -> list[float]:
    return [P_MIN_DBM + k * P_STEP_DB for k in range(N_LEVELS)]


def vpk_of_dbm(p_dbm: float, r: float = RSRC_OHM) -> float:
    """Open-circuit peak voltage of a generator of impedance r with available power p_dbm."""
    return math.sqrt(8.0 * r * 1e-3 * 10 ** (p_dbm / 10.0))


def env_pwl(f0: float, levels: list[float]) -> tuple[str, float]:
    """PWL of the source amplitude (a step per level, ramped over one period); -> (pwl text, tstop)."""
    T = 1.0 / f0
    pts = [(0.0, 0.0)]
    for k, p in enumerate(levels):
        t0 = k * NPER_LEVEL * T
        pts.append((t0 + T, vpk_of_dbm(p)))
        pts.append(((k + 1) * NPER_LEVEL * T, vpk_of_dbm(p)))
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in pts), len(levels) * NPER_LEVEL * T


def render_deck(corner: str, supply: str, nom: dict, f0: float, *, netlist: Path | None = None,
                levels: list[float] | None = None) -> str:
    levels = levels_dbm() if levels is None else levels
    pwl, tstop = env_pwl(f0, levels)
    T = 1.0 / f0
    code = D.code_lines(c1=nom["c1"], c2=nom["c2"], trim=nom["trim"], band=nom["band"], netlist=netlist)
    vals = dict(F0=D.fmt(f0), RSRC=D.fmt(RSRC_OHM), NLEV=str(len(levels)),
                PLEVELS=f"{levels[0]:g} .. {levels[-1]:g} in {P_STEP_DB:g} dB steps", NPER=str(NPER_LEVEL),
                CBLK=D.fmt(CBLK_F), XBLK=f"{1 / (2 * math.pi * f0 * CBLK_F):.3g}", PPP=str(PPP), NMEAS=str(NMEAS),
                HEADER=mc.header(corner, supply, mismatch=False, netlist=netlist).rstrip("\n"),
                RELTOL=D.fmt(RELTOL), ENV_PWL=pwl, W0=D.fmt(2 * math.pi * f0), CODE="\n".join(code),
                TSTEP=D.fmt(T / PPP), TSTOP=D.fmt(tstop), TMAX=D.fmt(T / PPP),
                WRDATA=ngspice.wrdata_lines("input_level.txt", ["v(in)", "i(vsns)"]).rstrip("\n"))
    return D.template((D.CASES / "input_level.spice").read_text(), vals, "input_level.spice")


# ------------------------------------------------------------------------------ evaluation
def level_z(t: np.ndarray, v: np.ndarray, i: np.ndarray, f0: float, k: int) -> dict:
    """Z at f0 over the last NMEAS periods of level k, and the two half-windows."""
    T = 1.0 / f0
    w0 = ((k + 1) * NPER_LEVEL - NMEAS) * T
    if t[0] > w0 or t[-1] < (k + 1) * NPER_LEVEL * T * (1 - 1e-9):
        raise InputLevelError(f"level {k}: saved time {t[0]:g}..{t[-1]:g} s does not cover its window")
    g = B.whole_period_grid(w0, NMEAS, T)
    vg, ig = np.interp(g, t, v), np.interp(g, t, i)
    V, I = B.fourier(g, vg, f0), B.fourier(g, ig, f0)
    if not abs(I) > 0:
        raise InputLevelError(f"level {k}: no current at f0 enters the port")
    z = V / I
    h = NMEAS // 2 * B.DFT_PPP
    z1 = B.fourier(g[:h], vg[:h], f0) / B.fourier(g[:h], ig[:h], f0)
    z2 = B.fourier(g[h:], vg[h:], f0) / B.fourier(g[h:], ig[h:], f0)
    settled = bool(abs(z1 - z2) <= SETTLE_TOL * abs(z))
    return dict(leq_nH=B.leq_nH(z, f0), rloss_ohm=z.real, v_pk=abs(V), i_pk=abs(I),
                settle_dev=float(abs(z1 - z2) / abs(z)), settled=settled,
                hd2=float(abs(B.fourier(g, vg, 2 * f0)) / abs(V)), hd3=float(abs(B.fourier(g, vg, 3 * f0)) / abs(V)))


def p_at_shift(p_dbm: list[float], leq: list[float], settled: list[bool], shift: float = LEQ_SHIFT) -> dict:
    """The lowest P where |Leq(P) / Leq(p[0]) - 1| >= shift, linear in dB between the two levels
    around the first crossing.  The scan stops at the first unsettled level.
    -> {p5pct_dBm, above_sweep, missing (reason or None), dev (per level)}"""
    if len(p_dbm) != len(leq) or len(leq) != len(settled) or len(leq) < 2:
        raise InputLevelError("p_at_shift: levels, Leq and settling differ in length (or < 2 levels)")
    if not settled[0]:
        return dict(p5pct_dBm=None, above_sweep=False, dev=[],
                    missing=f"the lowest level ({p_dbm[0]:g} dBm) does not settle (an oscillating port?)")
    l0 = leq[0]
    dev = [abs(x / l0 - 1) for x in leq]
    for k in range(1, len(leq)):
        if not settled[k]:
            return dict(p5pct_dBm=None, above_sweep=False, dev=dev[:k],
                        missing=f"level {p_dbm[k]:g} dBm does not settle before the {shift * 100:g} % shift "
                                f"(largest shift so far {max(dev[:k]) * 100:.2f} %)")
        if dev[k] >= shift:
            u = (shift - dev[k - 1]) / (dev[k] - dev[k - 1])
            return dict(p5pct_dBm=p_dbm[k - 1] + u * (p_dbm[k] - p_dbm[k - 1]), above_sweep=False,
                        missing=None, dev=dev)
    return dict(p5pct_dBm=p_dbm[-1], above_sweep=True, missing=None, dev=dev)


def predict_p5(p_dbm: list[float], leq: list[float], settled: list[bool], shift: float = LEQ_SHIFT) -> float | None:
    """The P where the probe's shift |Leq / Leq(p[0]) - 1| reaches `shift`, extrapolated from its two
    top levels as a power law in P (a straight line of log(shift) against P in dB: slope 1/10 for the
    leading term); None when a probe level is unsettled or the shift does not grow (no prediction)."""
    if len(p_dbm) < 3 or not all(settled) or not all(math.isfinite(x) and x != 0 for x in leq):
        return None
    d = [abs(x / leq[0] - 1) for x in leq]
    if max(d) >= shift:           # already crossed inside the probe: the sweep's grid finds it
        return next(p for p, x in zip(p_dbm, d) if x >= shift)
    a, b = d[-2], d[-1]
    if not (a > 0 and b > a):
        return None
    slope = (math.log10(b) - math.log10(a)) / (p_dbm[-1] - p_dbm[-2])     # decades per dB
    return p_dbm[-1] + (math.log10(shift) - math.log10(b)) / slope


def sweep_top(p5_pred: float | None, levels: list[float] | None = None) -> list[float]:
    """The main sweep: the full grid up to STOP_AFTER_DB above the prediction (at least two levels;
    the full grid without a prediction)."""
    levels = levels_dbm() if levels is None else levels
    if p5_pred is None:
        return list(levels)
    out = [p for p in levels if p <= p5_pred + STOP_AFTER_DB + 1e-9]
    return out if len(out) >= 2 else list(levels[:2])


def ac_agrees(leq_ac: float, leq_tran_small: float) -> tuple[bool, float]:
    d = abs(leq_tran_small - leq_ac) / abs(leq_ac)
    return d <= B.LEQ_REL_TOL, d


def evaluate(res: ngspice.Result, f0: float, levels: list[float]) -> dict:
    for k in ("zac_re", "zac_im"):
        if k not in res.measures:
            raise InputLevelError(f"{res.name}: {k} missing")
    leq_ac = res.measures["zac_im"] / (2 * math.pi * f0) * 1e9
    tab = res.wrdata("input_level.txt")
    t = np.real(tab.col("time"))
    v, i = np.real(tab.col("v(in)")), np.real(tab.col("i(vsns)"))
    # ngspice writes a time point twice at some source breakpoints: keep the later of the two
    keep = np.append(np.diff(t) != 0, True)
    t, v, i = t[keep], v[keep], i[keep]
    if np.any(np.diff(t) <= 0):
        raise InputLevelError("time axis is not increasing")
    if np.max(np.diff(t)) > (1.0 / f0) / PPP * 1.01:
        raise InputLevelError(f"a time step exceeds 1/{PPP} period")
    rows = []
    for k, p in enumerate(levels):
        rows.append(dict(p_dBm=p, **level_z(t, v, i, f0, k)))
    sh = p_at_shift(levels, [r["leq_nH"] for r in rows], [r["settled"] for r in rows])
    ok, d = ac_agrees(leq_ac, rows[0]["leq_nH"])
    return dict(levels=rows, leq_ac_nH=leq_ac, rloss_ac_ohm=res.measures["zac_re"], leq_small_tran_nH=rows[0]["leq_nH"],
                ac_check=dict(agree=ok, rel_dev=d, lim=B.LEQ_REL_TOL), **sh)


conditions = MP.conditions_of      # the spec's binding corners x supplies, as the maps run them


def main(argv=None) -> int:
    global RUNS
    runs = RUNS
    try:
        return _main(argv)
    finally:
        RUNS = runs           # --out moves the run folders for this call only


def _main(argv=None) -> int:
    global RUNS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", help="one condition, e.g. tt/1.8")
    ap.add_argument("--workers", type=int, default=MAX_WORKERS)
    ap.add_argument("--netlist", help=f"DUT netlist (default {D.NETLIST}); another writes dev outputs")
    ap.add_argument("--maps", help=f"maps.json (default {mc.MAPS_JSON})")
    ap.add_argument("--out", help=f"folder of the run folders and dev outputs (default {RUNS})")
    a = ap.parse_args(argv)
    spec = D.load_spec()
    netlist = Path(a.netlist).resolve() if a.netlist else None
    maps_path = Path(a.maps).resolve() if a.maps else mc.MAPS_JSON
    # another netlist or another maps file than the flow's: development outputs, never the flow's files
    dev = (netlist is not None and netlist != D.NETLIST.resolve()) or maps_path != mc.MAPS_JSON.resolve()
    f0 = B.f0_hz(spec)
    conds = conditions(spec)
    if a.only:
        want = tuple(a.only.split("/"))
        if want not in conds:
            raise SystemExit(f"--only {a.only}: not a spec condition {conds}")
        conds = [want]
    if a.out:
        RUNS = Path(a.out).resolve()
        dev = dev or RUNS != (OUT / "mc" / "input_level").resolve()
    levels = levels_dbm()
    results: dict = {}
    todo = {}             # key -> (corner, supply, nom)
    for corner, supply in conds:
        key = f"{corner} {supply} V"
        try:
            nom = mc.nominal_point(corner, supply, TARGET_NH, maps_path)
        except mc.MCError as e:
            # the maps ran at this condition and did not reach 60 nH: the design's miss; the maps
            # failed there (an error recorded) or hold no such condition: a tool failure
            cond_rec = (json.loads(maps_path.read_text()).get("conditions") or {}).get(key) \
                if maps_path.is_file() else None
            tool = cond_rec is None or "error" in cond_rec
            why = f"the maps failed here ({str(cond_rec.get('error')).splitlines()[0]})" if cond_rec and tool else str(e)
            results[key] = dict(corner=corner, supply=supply, missing=f"no code: {why}", design_miss=not tool)
            continue
        results[key] = dict(corner=corner, supply=supply, code=nom)
        todo[key] = (corner, supply, nom)
    workers = max(1, min(a.workers, MAX_WORKERS, len(os.sched_getaffinity(0)), max(1, len(todo))))

    def sweep(stage: str, lv: dict) -> dict:
        """{key: Result or Exception} of one transient per condition at its levels lv[key]."""
        keys = [k for k in todo if k in lv]
        jobs = [(render_deck(todo[k][0], todo[k][1], todo[k][2], f0, netlist=netlist, levels=lv[k]),
                 RUNS / stage / f"{todo[k][0]}_{todo[k][1].replace('.', 'p')}", "input_level",
                 dict(expect=["zac_re", "zac_im"], expect_files=["input_level.txt"])) for k in keys]
        res = ngspice.run_many(jobs, workers=min(workers, max(1, len(jobs))), keep_going=True) if jobs else []
        return dict(zip(keys, res))

    t0 = time.monotonic()
    # 1. the probe: a predicted 5 % point per condition (none: the full sweep)
    probe_lv = [p for p in PROBE_LEVELS]
    main_lv = {}
    for key, r in sweep("probe", {k: probe_lv for k in todo}).items():
        pred, why = None, None
        try:
            if isinstance(r, Exception):
                raise r
            e = evaluate(r, f0, probe_lv)
            pred = predict_p5(probe_lv, [x["leq_nH"] for x in e["levels"]], [x["settled"] for x in e["levels"]])
            why = None if pred is not None else "probe unsettled or its shift does not grow"
        except (InputLevelError, ngspice.NgspiceError, B.BenchError) as ex:
            why = f"probe failed: {str(ex).splitlines()[0]}"
        main_lv[key] = sweep_top(pred, levels)
        results[key]["probe"] = dict(levels_dBm=probe_lv, p5pct_predicted_dBm=pred, note=why,
                                     top_dBm=main_lv[key][-1])
    # 2. the main sweep, truncated above the prediction; 3. the full sweep where that was not enough
    stages = {}
    for stage in ("main", "fallback"):
        lv = main_lv if stage == "main" else {k: levels for k in todo if stages.get(k) == "again"}
        for key, r in sweep(stage, lv).items():
            results[key]["sweep"] = dict(results[key].get("sweep") or {}, stage=stage, levels_run=len(lv[key]))
            if isinstance(r, Exception):
                results[key]["missing"] = f"ngspice failed: {str(r).splitlines()[0]}"
                results[key]["error"] = str(r)
                stages[key] = "done"
                continue
            try:
                ev = evaluate(r, f0, lv[key])
            except (InputLevelError, ngspice.NgspiceError, B.BenchError) as e:
                results[key]["missing"] = f"evaluation failed: {e}"
                stages[key] = "done"
                continue
            if ev["above_sweep"] and len(lv[key]) < len(levels):
                stages[key] = "again"         # neither crossed nor unsettled inside the truncated sweep
                results[key]["sweep"]["fallback_reason"] = (f"no crossing up to {lv[key][-1]:g} dBm "
                                                            f"(predicted {results[key]['probe']['p5pct_predicted_dBm']})")
                continue
            stages[key] = "done"
            results[key].update(ev)
    wall = time.monotonic() - t0
    out = dict(view=VIEW, target_nH=TARGET_NH, leq_shift=LEQ_SHIFT, rsrc_ohm=RSRC_OHM, cblk_F=CBLK_F,
               levels_dBm=levels, probe_levels_dBm=list(PROBE_LEVELS), stop_after_dB=STOP_AFTER_DB, nper_level=NPER_LEVEL, nmeas=NMEAS, ppp=PPP, wall_s=wall, workers=workers,
               netlist=str(netlist or D.NETLIST), maps=str(maps_path), conditions=results)
    json_path = RUNS / "input_level_dev.json" if dev else JSON_OUT
    if a.only and json_path.is_file():        # one condition: the others of the file are kept
        try:
            old = json.loads(json_path.read_text())
            out["conditions"] = {**(old.get("conditions") or {}), **results}
        except json.JSONDecodeError:
            pass
    mc.write_json_atomic(json_path, out)
    ok_all = True          # a tool / evaluation failure or an AC disagreement: exit 1
    print(f"input level: {len(conds)} condition(s), levels {levels[0]:g}..{levels[-1]:g} dBm in {P_STEP_DB:g} dB "
          f"steps, stopped {STOP_AFTER_DB:g} dB above the probe's prediction; wall {wall:.0f} s on {workers} worker(s)")
    for key, r in results.items():
        if r.get("missing") or r.get("p5pct_dBm") is None:
            # a miss the design gives (no 60 nH code in the maps, a lowest level that does not
            # settle) is reported and the step still succeeds; anything else fails it
            design = r.get("design_miss") or "does not settle" in str(r.get("missing"))
            ok_all &= bool(design)
            print(f"{key}: MISSING ({'the design' if design else 'a tool failure'}): {r.get('missing')}")
            continue
        ac = r["ac_check"]
        ok_all &= ac["agree"]
        pr = r.get("probe") or {}
        print(f"{key}: probe predicted {pr.get('p5pct_predicted_dBm')} dBm, swept to {r['levels'][-1]['p_dBm']:g} dBm "
              f"({r['sweep']['stage']})")
        print(f"{key}: p5pct {r['p5pct_dBm']:+.2f} dBm{' (above the sweep: a lower bound)' if r['above_sweep'] else ''}; "
              f"Leq small {r['leq_small_tran_nH']:.3f} nH (tran) vs {r['leq_ac_nH']:.3f} nH (AC): "
              f"{ac['rel_dev'] * 100:.3f} % {'ok' if ac['agree'] else 'DISAGREE'}")
        for lv in r["levels"]:
            print(f"    {lv['p_dBm']:+6.1f} dBm  Leq {lv['leq_nH']:8.3f} nH  Rloss {lv['rloss_ohm']:8.3f} ohm  "
                  f"|V| {lv['v_pk'] * 1e3:8.2f} mV  HD2 {lv['hd2']:.3f} HD3 {lv['hd3']:.3f}  "
                  f"{'settled' if lv['settled'] else 'UNSETTLED'} ({lv['settle_dev']:.1e})")
        if not ac["agree"]:
            continue
        fig_path = RUNS / "figures_dev.json" if dev else mc.FIGURES_JSON
        mc.merge_figures(r["corner"], r["supply"], {ROW_ID: float(f"{r['p5pct_dBm']:.4g}")}, path=fig_path)
    return 0 if ok_all else 1


if __name__ == "__main__":
    sys.exit(main())
