"""Fit eq. 5's K on the redesigned core's schematic (issue 6, deliverable 5; `make kfit`).

    PYTHONPATH=. taskset -c 0-1 .venv/bin/python sim/gyrator_core/fit_k.py [--netlist PATH] [--maps PATH]

Eq. 5 of the paper, with the input-stage gm (the paper's gm4) read as gm7 for the stacked stage
(analysis/zin_stacked.py: exact with K = 1 in the ideal network):

    Rloss = (gm2^2 + gm2 gm3) / (2 gm2 gm3 gm7)  +  K (C1 / C2) gm5 (gm3 - gm2) / (2 gm2 gm3 gm7)
          =              A                      +  K T(C2)

The paper: 0.3 < K < 0.4 for its MESFET circuit.  Here: tt, 1.8 V, the trim and band of the maps'
60 nH / Rloss 0 point (build/gyrator_core/maps.json), C1 at each of the maps' target points (40, 60,
80 nH at that condition), C2 swept densely (maps.dense_c2 around the span of the 60 nH point, scaled
by C1) with the maps' own bench (tests/cases/map_zin100.spice, through maps.Condition.zin_lines); the
points with |Rloss| <= the span (the -10..+10 ohm tuning range) are fitted.  gm2, gm3, gm5, gm7 (and
the others, reported) from the operating point at that code (ngspice @m.<path>[gm]).

Two least-squares fits per C1 and over all C1 (fit()):
  K          eq. 5 as printed: A from the gm, K the one free parameter;
  K_slope    the C2 lever alone: Rloss = R0 + K_slope T, R0 free (the paper: K's effect is mostly to
             move the curve; R0 shows how far the first term is off).
Independent check: Rloss at three C2 of each C1 by the voltage-driven bench (tests/cases/
mc_vdrive.spice) against the current-driven one, within benches.RLOSS_ABS_TOL_OHM +
RLOSS_REL_TOL |Rloss|.  Writes build/gyrator_core/k_fit.json; prints K per C1 and overall beside
the paper's 0.3-0.4.  Exit 1 when the check fails or a C1 has fewer than MIN_POINTS in the span.
"""
from __future__ import annotations

import argparse
import json
import sys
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
import mc  # noqa: E402
from pgflow import ngspice  # noqa: E402

OUT = D.BUILD / D.CELL
RUNS = OUT / "mc" / "kfit"           # this helper's run folders (build/gyrator_core/mc/)
K_JSON = OUT / "k_fit.json"
CORNER, SUPPLY = "tt", "1.8"
CODE_TARGET_NH = 60.0                # the trim / band of this target's point
PAPER_K = (0.3, 0.4)
GM_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M9")
MIN_POINTS = 4                       # points inside the span per C1, at least
N_VDRIVE = 3                         # C2 points per C1 re-read by the voltage drive
KFIT_REL_TOL = 0.01                  # tests: K recovered from eq.-5 data within 1 %
# gm check: dLeq/dC1 at Rloss 0 (simulated, over the fitted C1) against eq. 4's slope with the same
# gm, (gm2 + gm3 + 2 gm5) / (2 gm2 gm3 gm7); the node parasitics add an intercept, not a slope, so
# the two agree within this factor unless a gm is off by ~2 (or a wrong device was read)
GM_SLOPE_FACTOR = 1.5


class KFitError(RuntimeError):
    """The fit could not be made (fail closed)."""


# ------------------------------------------------------------------------------ eq. 5 and the fit
def eq5_terms(c1: float, c2, gm: dict) -> tuple[float, np.ndarray]:
    """(A, T(C2)) of eq. 5 with gm4 read as gm7: Rloss = A + K T."""
    g2, g3, g5, g7 = gm["M2"], gm["M3"], gm["M5"], gm["M7"]
    den = 2 * g2 * g3 * g7
    a = (g2 * g2 + g2 * g3) / den
    t = (c1 / np.asarray(c2, float)) * g5 * (g3 - g2) / den
    return a, t


def eq5_rloss(c1: float, c2, gm: dict, k: float) -> np.ndarray:
    a, t = eq5_terms(c1, c2, gm)
    return a + k * t


def fit(rows: list[dict], gm: dict) -> dict:
    """Least squares over rows [{c1, c2, rloss_ohm}]: K (A from gm) and (K_slope, R0)."""
    if len(rows) < 2:
        raise KFitError(f"{len(rows)} point(s): a fit needs at least 2")
    a_s, t_s, r_s = [], [], []
    for r in rows:
        a, t = eq5_terms(r["c1"], r["c2"], gm)
        a_s.append(a)
        t_s.append(float(t))
        r_s.append(r["rloss_ohm"])
    a, t, r = np.array(a_s), np.array(t_s), np.array(r_s)
    if not np.ptp(t) > 0:
        raise KFitError("T(C2) does not vary over the points: no slope to fit")
    k = float(np.dot(r - a, t) / np.dot(t, t))
    ks, r0 = (float(x) for x in np.polyfit(t, r, 1))
    return dict(K=k, rms_ohm=float(np.sqrt(np.mean((a + k * t - r) ** 2))), K_slope=ks, R0_ohm=r0,
                rms_slope_ohm=float(np.sqrt(np.mean((r0 + ks * t - r) ** 2))), A_ohm=float(np.mean(a)),
                n=len(rows), T_range_ohm=[float(t.min()), float(t.max())])


def leq_at_r0(c2, r, l) -> float | None:
    """Leq (nH) where Rloss crosses 0 along a C2 line (linear between the two points around it)."""
    for i in range(len(r) - 1):
        if r[i] == 0:
            return float(l[i])
        if r[i] * r[i + 1] < 0:
            u = r[i] / (r[i] - r[i + 1])
            return float(l[i] + u * (l[i + 1] - l[i]))
    return None


def gm_slope_check(c1s, leq0_nH, gm: dict, factor: float = GM_SLOPE_FACTOR) -> dict:
    """Simulated dLeq/dC1 (least squares over the C1 points) against eq. 4's slope."""
    if len(c1s) < 2:
        raise KFitError("the gm check needs Leq at Rloss 0 at two C1 at least")
    sim = float(np.polyfit(np.asarray(c1s) * 1e12, np.asarray(leq0_nH), 1)[0])          # nH/pF
    eq4 = (gm["M2"] + gm["M3"] + 2 * gm["M5"]) / (2 * gm["M2"] * gm["M3"] * gm["M7"]) * 1e9 * 1e-12
    ratio = sim / eq4
    return dict(sim_nH_per_pF=sim, eq4_nH_per_pF=eq4, ratio=ratio, factor=factor,
                ok=bool(1 / factor <= ratio <= factor))


def k_within(k_fit: float, k_ref: float, tol: float = KFIT_REL_TOL) -> bool:
    return abs(k_fit - k_ref) <= tol * abs(k_ref)


# ------------------------------------------------------------------------------ simulation
def gm_lines(design: dict) -> list[str]:
    """Control lines (after an `op`) that print gm of each GM_DEVICES as gm_<name>."""
    out = []
    for n in GM_DEVICES:
        model = design["devices"][n][0]
        out += [f"let gm_{n.lower()} = @m.xdut.x{n.lower()}.msky130_fd_pr__{model}[gm]", f"print gm_{n.lower()}"]
    return out


def targets_at(maps_path: Path) -> dict:
    """{target nH: point} of the maps at CORNER / SUPPLY (reached points only)."""
    m = json.loads(Path(maps_path).read_text())
    try:
        tg = m["conditions"][f"{CORNER} {SUPPLY} V"]["targets"]
    except (KeyError, TypeError) as e:
        raise KFitError(f"{maps_path}: no targets at {CORNER} {SUPPLY} V") from e
    return {float(k): v["point"] for k, v in tg.items() if v and v.get("point") and v["point"].get("reached", True)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", help=f"DUT netlist (default {D.NETLIST}); another writes a dev json")
    ap.add_argument("--maps", help=f"maps.json (default {mc.MAPS_JSON})")
    a = ap.parse_args(argv)
    netlist = Path(a.netlist).resolve() if a.netlist else D.NETLIST
    maps_path = Path(a.maps).resolve() if a.maps else mc.MAPS_JSON
    # another netlist or another maps file than the flow's: development outputs, never the flow's files
    dev = netlist.resolve() != D.NETLIST.resolve() or maps_path != mc.MAPS_JSON.resolve()
    spec = D.load_spec()
    dut = D.load(netlist)
    codes, _ = MP.codes_of(dut)
    _, span, f0 = MP.targets_of(spec)
    nom = mc.nominal_point(CORNER, SUPPLY, CODE_TARGET_NH, maps_path)
    tg = targets_at(maps_path)
    c1s = sorted({p["c1"] for p in tg.values()})
    cond = MP.Condition(CORNER, SUPPLY, spec=spec, netlist=netlist, codes=codes)
    cond.root = RUNS                                   # this helper's run folders
    # operating point at the code: gm
    r_op = cond.run("zin100", dict(F0=MP.fmt(f0)),
                    [("op", dict(CODE=cond.code(trim=nom["trim"], band=nom["band"]),
                                 IDD="\n".join(D.idd_lines() + gm_lines(dut.design))))], "gm_op")
    gm = {}
    for n in GM_DEVICES:
        v = r_op.measures.get(f"gm_{n.lower()}")
        if v is None or not v > 0:
            raise KFitError(f"gm of {n} not printed or not positive: {v}")
        gm[n] = v
    # Rloss along C2 per C1 (the span of the 60 nH point scaled by C1: eq. 5 keeps C1/C2)
    lines = []
    for c1 in c1s:
        s = c1 / nom["c1"]
        lo, hi = (nom.get("c2_lo"), nom.get("c2_hi"))
        lines.append((nom["band"], nom["trim"], c1, MP.dense_c2(codes, lo and lo * s, hi and hi * s)))
    res, _ = cond.zin_lines(lines, "c2_lines")
    per_c1, all_rows, ok = [], [], True
    vd_owner = []
    for k, c1 in enumerate(c1s):
        c2, r, l = res[k]
        sel = np.abs(r) <= span
        rows = [dict(c1=c1, c2=float(x), rloss_ohm=float(y), leq_nH=float(z)) for x, y, z in zip(c2[sel], r[sel], l[sel])]
        entry = dict(c1=c1, n_span=len(rows), line=[dict(c2=float(x), rloss_ohm=float(y), leq_nH=float(z))
                                                      for x, y, z in zip(c2, r, l)])
        if len(rows) < MIN_POINTS:
            entry["error"] = f"{len(rows)} points with |Rloss| <= {span:g} ohm (need {MIN_POINTS})"
            ok = False
        else:
            entry.update(fit(rows, gm))
            leqs = [x["leq_nH"] for x in rows]
            entry["leq_span_nH"] = [min(leqs), max(leqs)]
            a4 = c1 * (gm["M2"] + gm["M3"] + 2 * gm["M5"]) / (2 * gm["M2"] * gm["M3"] * gm["M7"]) * 1e9
            entry["leq_eq4_nH"] = a4
            all_rows += rows
            for x in (rows[0], rows[len(rows) // 2], rows[-1])[:N_VDRIVE]:
                vd_owner.append(x)
        per_c1.append(entry)
    overall = fit(all_rows, gm) if len(all_rows) >= 2 else None
    l0 = [(c1, leq_at_r0(*res[k])) for k, c1 in enumerate(c1s)]
    l0 = [(c, x) for c, x in l0 if x is not None]
    gmc = gm_slope_check([c for c, _ in l0], [x for _, x in l0], gm) if len(l0) >= 2 else \
        dict(ok=False, error="Leq at Rloss 0 at fewer than two C1")
    # independent check: the voltage-driven bench at three points per C1
    checks = []
    if vd_owner:
        deck = mc.render_vdrive_deck([dict(c1=x["c1"], c2=x["c2"], trim=nom["trim"], band=nom["band"])
                                      for x in vd_owner], corner=CORNER, supply=SUPPLY, f0=f0, netlist=netlist)
        rv = ngspice.run(deck, RUNS / "vdrive", "mc_vdrive",
                         expect=[f"z{c}{i}" for i in range(len(vd_owner)) for c in "ri"])
        for x, z in zip(vd_owner, mc.vdrive_z(rv, len(vd_owner), f0)):
            rv_ohm = z["rloss_ohm"]
            lim = B.RLOSS_ABS_TOL_OHM + B.RLOSS_REL_TOL * abs(x["rloss_ohm"])
            checks.append(dict(c1=x["c1"], c2=x["c2"], rloss_ohm=x["rloss_ohm"], rloss_vdrive_ohm=rv_ohm,
                               dev_ohm=abs(rv_ohm - x["rloss_ohm"]), lim_ohm=lim,
                               agree=abs(rv_ohm - x["rloss_ohm"]) <= lim))
    check_ok = bool(checks) and all(c["agree"] for c in checks)
    out = dict(netlist=str(netlist), maps=str(maps_path), corner=CORNER, supply=SUPPLY, code=nom,
               span_ohm=span, f0_Hz=f0, gm_S=gm, per_c1=per_c1, overall=overall, paper_K=list(PAPER_K),
               vdrive_check=dict(ok=check_ok, points=checks), gm_check=gmc,
               eq5="Rloss = (gm2^2+gm2 gm3)/(2 gm2 gm3 gm7) + K (C1/C2) gm5 (gm3-gm2)/(2 gm2 gm3 gm7)")
    mc.write_json_atomic(RUNS / "k_fit_dev.json" if dev else K_JSON, out)
    print(f"K fit, {CORNER} {SUPPLY} V, band {nom['band']}, trim {nom['trim'] * 1e6:+.1f} uA (the {CODE_TARGET_NH:g} nH "
          f"code); gm mS: " + ", ".join(f"{n} {v * 1e3:.2f}" for n, v in gm.items()))
    print(f"{'C1 pF':>7} {'points':>6} {'K':>8} {'rms ohm':>8} {'K_slope':>8} {'R0 ohm':>8} {'rms ohm':>8} {'A ohm':>7} "
          f"{'Leq span nH':>14} {'eq.4 nH':>8}   (paper: {PAPER_K[0]} < K < {PAPER_K[1]})")
    for e in per_c1:
        if "error" in e:
            print(f"{e['c1'] * 1e12:7.3f}  {e['error']}")
            continue
        print(f"{e['c1'] * 1e12:7.3f} {e['n']:6d} {e['K']:8.4f} {e['rms_ohm']:8.2f} {e['K_slope']:8.4f} "
              f"{e['R0_ohm']:8.2f} {e['rms_slope_ohm']:8.2f} {e['A_ohm']:7.2f} {e['leq_span_nH'][0]:6.2f}-{e['leq_span_nH'][1]:6.2f} "
              f"{e['leq_eq4_nH']:8.2f}")
    if overall:
        print(f"overall {overall['n']:6d} {overall['K']:8.4f} {overall['rms_ohm']:8.2f} {overall['K_slope']:8.4f} "
              f"{overall['R0_ohm']:8.2f} {overall['rms_slope_ohm']:8.2f}")
    for c in checks:
        print(f"check C1 {c['c1'] * 1e12:.3f} pF C2 {c['c2'] * 1e15:.1f} fF: Rloss {c['rloss_ohm']:.3f} (current drive) "
              f"vs {c['rloss_vdrive_ohm']:.3f} ohm (voltage drive): {'agree' if c['agree'] else 'DISAGREE'}")
    if "error" in gmc:
        print(f"gm check: {gmc['error']}")
    else:
        print(f"gm check: dLeq/dC1 at Rloss 0 {gmc['sim_nH_per_pF']:.2f} nH/pF (simulated) vs {gmc['eq4_nH_per_pF']:.2f} "
              f"nH/pF (eq. 4 with these gm): ratio {gmc['ratio']:.3f} (within x{GM_SLOPE_FACTOR:g}: "
              f"{'ok' if gmc['ok'] else 'FAIL'})")
    return 0 if ok and check_ok and overall and gmc["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
