"""Continuous-code maps of gyrator_core on its schematic netlist: every tuning row per condition.

    PYTHONPATH=. taskset -c 2-3 .venv/bin/python sim/gyrator_core/maps.py [--only tt/1.8] [--workers N]
        [--netlist PATH] [--figures PATH] [--out PATH]

Per condition (spec conditions: binding corners x supplies, temperature_C), each ngspice run loads
the kit ONCE and loops its points inside the control script (`alter`, `foreach`), one run folder per
run under build/gyrator_core/maps/<corner>_<supply>/<step>, `set num_threads=1` (pgflow.ngspice),
at most `--workers` (default 2) conditions (ngspice runs) at a time.  The method is study B's
(mapsolve.py):

  op         the operating point at the middle of the trim range, every DUT node -> `.nodeset` of
             every later deck (map_op.spice says why: speed, and the core's second DC state);
             one per band for the map (op = the first band, op_b<band> the others, each solved
             from the previous seed and refused below IDD_STATE_FRACTION of it); re-seeded after
             the map at a chosen point's band and flat trim (op_seed; seed_point: the last band
             any chosen point uses, the middle target's point if it is there)
  map_b<b>   Zin at f0 over trim x C1 x C2 of band b, one deck per band, each from its band's own
             seed (tests/cases/map_zin100.spice): the flat-trim line per band and C1, C1 for each
             target Leq at Rloss 0 (mapsolve.choose_points).  One deck for both bands from the
             band-1 seed left every band-2 solve (1416 of 2832 at tt 1.8 V) in gmin stepping
  margin<k>  per target, the trim raised in steps until Re Zin >= MARGIN_MIN_RE_OHM over the
             margin band at Rloss 0 and +R (map_margin.spice: the 50-ohm margin)
  fixed<k>   per target, a C1 x C2 map at that trim: C1 for the target again
  c1ref<k>   per target, three C2 lines over the span at C1 x C1_REFINE: C1 for the target, exactly
  inv<k>     per target, the dense C2 line over the WHOLE C2 range at the final code: the
             C2-invariance bench (Leq change over the -R..+R span, lowest / highest Rloss)
  wide<k>    at Rloss 0 and +R of each target: Zin 10 kHz-10 GHz (Leq/Rloss at f0, SRF read in a
             dense sweep, Re Zin below the band, AAA pole fit of Z and of 1/(Z + 50)), Idd at the op;
             a point whose Re Zin dips below MARGIN_RECHECK_OHM goes round again (k + 1, at most
             MARGIN_ROUNDS rounds) from its own trim and C2
  kick       at the same points: a 1 fC kick, port open and into 50 ohm (stability.kick_verdict);
             the open run's settled supply current (Idd's twin)
  vdrive     voltage-driven Zin at the span's C2 points, at the lowest / highest Rloss of the
             range, and (wideband + dense) at the SRF points: the independent twin of Leq, Rloss,
             the Leq change and the SRF
Targets: the spec's Leq limits (leq_min_nH maximum, leq_max_nH minimum) and the Monte Carlo
target between them; R: the spec's Rloss tuning limit (rloss_high_ohm minimum).  Code ranges:
design/gyrator_core.yaml `codes:` (c1_min, c1_max, c2_min, c2_max in F; bands; trim_min,
trim_max in A); without that section (or on the study-B netlist) study B's ranges (STUDY_B_CODES).

Figures -> figures.json "schematic"/<corner>/<supply> (mapsolve.FIGURES and their twins;
meta.codes.schematic = "continuous", meta.maps: netlist, codes, wall time); every other key of
the file is kept.  Targets out of reach -> <view>/<corner>/<supply>/unreached: {figure key: {goal,
what, target, best, unit, at, also}} (mapsolve.unreached_by_figure), printed on THE ONE LIST as 'not
reached' with the best figure and its code: a figure that could not be made because a target has no
point (a post-layout view whose local solve found no Rloss 0 at the target Leq: then searched over the
whole C1 x C2 range at every fitted band and trim and the trim range's ends in every band, the code
nearest Rloss 0 at that Leq), and rloss_low_ohm / rloss_high_ohm when a -R / +R span end lies outside
the C2 range at a final code (the lowest / highest Rloss there and its C2).  --view: schematic,
sch_par (the parasitic-annotated schematic), pex_c, pex_rc.  Per-target details ->
build/gyrator_core/maps.json ("out_of_reach": every target's record, "unreached_figures").
Exit: 0 every figure produced, 1 a figure missing, 2 an input error (spec, design, netlist, codes).
"""
from __future__ import annotations

import argparse
import copy
import datetime as _dt
import json
import math
import shutil
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
import benches as B  # noqa: E402
import dut as D  # noqa: E402
import mapsolve as M  # noqa: E402
import stability as S  # noqa: E402

from pgflow import ngspice  # noqa: E402

EXIT_OK, EXIT_MISSING, EXIT_INPUT = 0, 1, 2
VIEW = "schematic"
# figures.json keys: the schematic, the parasitic-annotated schematic (pgflow/schpar.py, pgflow/parasitics.py),
# the C-only and the R+C extraction
VIEWS = ("schematic", "sch_par", "pex_c", "pex_rc")
# figures.json <view>/<corner>/<supply>/unreached: {figure key: the target out of reach it rests on,
# the best figure found and the code there} (mapsolve.unreached_by_figure; read by pgflow/spec.py)
UNREACHED = "unreached"
RUN_ROOT = D.BUILD / D.CELL / "maps"
FIGURES_JSON = D.BUILD / D.CELL / "figures.json"
MAPS_JSON = D.BUILD / D.CELL / "maps.json"
CASE = {n: D.CASES / f"map_{n}.spice" for n in ("op", "zin100", "margin", "zin_wide", "vdrive", "kick")}

# ---- code ranges when the design yaml has no `codes:` section (study B's map ranges)
STUDY_B_CODES = dict(c1_min=0.6e-12, c1_max=5.0e-12, c2_min=0.03e-12, c2_max=2.2e-12,
                     bands=[1, 2], trim_min=-140e-6, trim_max=80e-6)
CODE_KEYS = ("c1_min", "c1_max", "c2_min", "c2_max", "bands", "trim_min", "trim_max")
# ---- grid counts (counts, not seconds)
# the map's trim grid: it only places the start of the margin scan (the flat trim), which sat 5-14 uA
# below the margin trim at every condition; 20 and 10 uA gave the same final points (tt 1.8 V:
# -15.4 / -13.8 / -12.7 uA both) at half the map's points
TRIM_STEP_A = 20e-6
N_C1, N_C2 = 9, 13            # the map's C1 and C2 grids (geometric over the code ranges)
MARGIN_STEP_A, MARGIN_STEPS = 3e-6, 21
MARGIN_AC = dict(NPD=20, FSTART=1e5, FSTOP=5e8)
# a final point whose Re Zin (wideband check, same band) dips below this gets another margin round
# (the margin scan measures at the C2 of the previous point; the final C2 moves with the trim)
MARGIN_RECHECK_OHM = -45.0
MARGIN_ROUNDS = 3
# ngspice output lines known harmless (pgflow.ngspice.run `allow`): the kit's xhigh_po resistor
# model evaluates its body term in a B source, which overflows in an intermediate iteration of
# gmin stepping far from the seed (seen at ff 1.8 V: "Error: 8.7e+236, 2 out of range for ^ / in
# line b.xdut.xru9.x0.brbody"); the step is rejected and gmin stepping completes; every point is
# still printed and checked (counts, the second-DC-state guard)
# Also "singular matrix: check node xdut.g9" (seen at tt 1.62 V): the first Newton iteration from
# the seed at the AC-coupled gates (DC path only through the xhigh_po resistors), after which gmin
# stepping converges.  Every operating point's supply current is checked against the seed's
# (IDD_STATE_FRACTION) so a solve that lands elsewhere still fails closed.  The same gates one level
# down are the same lines: in a post-layout netlist (pgflow/postlayout.py, --netlist) the core's own
# nets sit inside the extracted active cell, xdut.xactive.g9 (the schematic's lines match as before).
ALLOW = (r"^Error: \S+, \S+ out of range for \^$", r"^\s*in line b\.xdut\.\S+\.brbody$",
         r"^Warning: singular matrix:\s+check node xdut\.(?:xactive\.)?g[1369]$")
# post-layout (warm) runs also tolerate: in the R+C view only the nets are seeded (prepare), so the
# first Newton pass from the seed fails on the thousands of unseeded sub-nodes and ngspice goes on
# to true gmin / source stepping, which converge (every point's supply current is still checked
# against the seed's, check_state); and the kit's pw2dn junction model's own notice about its IKR
ALLOW_WARM = ALLOW + (r"^Warning: Dynamic gmin stepping failed$",
                      r"^Warning: xdut\.xactive\.xjunc\d+:diodeint: IKR too small - model effect disabled!$")
#: the instance of the active cell in a wrapped netlist (pgflow/postlayout.py ACTIVE_INSTANCE), lower case
PL_ACTIVE_INSTANCE = "xactive"


def twin_header(header: str, solver: str = None) -> str:
    """`header` with its linear-solver line (dut.SOLVER_OPTION, exactly once) replaced by `solver`
    (default TWIN_SOLVER); fails closed when the header has no such line."""
    solver = TWIN_SOLVER if solver is None else solver
    lines = header.split("\n")
    if lines.count(D.SOLVER_OPTION) != 1:
        raise ValueError(f"header: {lines.count(D.SOLVER_OPTION)} lines {D.SOLVER_OPTION!r}, expected 1")
    return "\n".join(solver if ln == D.SOLVER_OPTION else ln for ln in lines)


def is_wrapped(netlist) -> bool:
    """A wrapped view: a netlist that instances the active cell as PL_ACTIVE_INSTANCE (an extraction or
    sch_par around it, pgflow/postlayout.py wrap())."""
    return f"\n{PL_ACTIVE_INSTANCE} " in "\n" + Path(netlist).read_text(errors="replace").lower()


# an operating point drawing less than this share of the seed's (map_op) supply current sits in the
# core's second DC state (M4 off; seen at ss 1.8 V before the seed: 0.75 against 3.4 mA): fail closed
IDD_STATE_FRACTION = 0.5
C1_REFINE = (0.97, 1.0, 1.03)
N_C2_DENSE = 41               # geometric over the whole C2 range ...
N_C2_SPAN = 21                # ... plus linear over the span estimate
SPAN_MARGIN = (0.8, 1.25)     # the span estimate widened by these factors
WIDE = dict(NPD=S.AC["NPD"], FSTART=S.AC["FSTART"], FSTOP=S.AC["FSTOP"],
            NPD_SRF=500, FSRF1=3e8, FSRF2=5e9)
# TMAX: the trapezoidal rule turns a mode's sigma into sigma / (1 + (omega TMAX / 2)^2): at 100 ps
# a 1 GHz tank's growth per third read 0.486 for 0.45; at 50 ps 0.46 (2 %)
KICK = dict(IKICK=1e-6, T1=10e-9, TRISE=10e-12, TKICK=1e-9, TSTOP=S.KICK["TSTOP"], TMAX=50e-12,
            ROPEN=1e12, RLOAD=S.RLOAD_OHM, CBLK=1e-6)
CBLK_VDRIVE = 1e-6
#: the linear solver of the voltage-driven bench when its pole fit is the second stability method (a
#: wrapped view, WARM_TWIN): ngspice's Sparse instead of the header's KLU (dut.SOLVER_OPTION).  Why:
#: the kit's pw2dn junction model (rs ~1e-9 ohm x its area scale) leaves KLU's solve of the port
#: current i(vsns) with relative noise of 1e-8..5e-7 (measured on sch_par, tt 1.8 V, the maps' six
#: final points: AAA ran to its AAA_MMAX support points against 17 on the current-driven sweep and
#: placed spurious right-half-plane poles, Re p / |p| 0.2-0.99, at 4 of the 6 points, where the
#: current-driven fit had none; without the junctions the two sweeps agree to 3e-12); with Sparse
#: 32-36 support points and every verdict the current-driven fit's.  The node voltages of the
#: current-driven benches are not affected (17 support points under KLU)
TWIN_SOLVER = ".option sparse"
DIGITS = S.WRDATA_DIGITS      # wrdata digits of every table read here
MAX_WORKERS = 2


class InputError(RuntimeError):
    """spec / design / netlist / codes do not give a run (exit 2)."""


def fmt(x: float) -> str:
    return D.fmt(x)


def snap(xs) -> list[float]:
    """Values as they round-trip through the deck text (the keys the parsed output is matched on)."""
    return [float(fmt(x)) for x in xs]


# ------------------------------------------------------------------------------ inputs
#: the tuning-range targets are aimed this fraction INSIDE the Leq limits (40 nH -> 39.6, 80 -> 80.8):
#: a point solved onto the limit itself lands a few ppm either side of it, and a figure of 40.0016 nH
#: would read as a miss of "<= 40 nH" although the code reaches 40 (the limits are untouched)
AIM_INSIDE = 0.01


def targets_of(spec: dict) -> tuple[tuple[float, float, float], float, float]:
    """((Leq targets, nH), R span ohm, f0 Hz) from the spec's rows: the smallest and largest Leq
    limits aimed AIM_INSIDE inside, the Monte Carlo target between them."""
    rows = {r["key"]: r for r in spec["electrical_parameters"]}
    try:
        lo = float(rows["leq_min_nH"]["spec"]["maximum"])
        hi = float(rows["leq_max_nH"]["spec"]["minimum"])
        mid = float(next(r for r in spec["electrical_parameters"] if r["id"] == "mc_yield")
                    ["criterion"]["leq_target_nH"])
        span = float(rows["rloss_high_ohm"]["spec"]["minimum"])
        low = float(rows["rloss_low_ohm"]["spec"]["maximum"])
    except (KeyError, StopIteration, TypeError) as e:
        raise InputError(f"spec: a limit the maps read is missing: {e}") from e
    if not (lo < mid < hi) or abs(low + span) > 1e-9 or span <= 0:
        raise InputError(f"spec: targets {lo}/{mid}/{hi} nH, Rloss span {low}/{span} ohm do not make a map")
    return ((round(lo * (1 - AIM_INSIDE), 6), mid, round(hi * (1 + AIM_INSIDE), 6)), span,
            float(spec["conditions"]["frequency_MHz"]) * 1e6)


def codes_of(dut: D.Dut) -> tuple[dict, str]:
    """(code ranges, where they came from)."""
    c = None if dut.study else dut.design.get("codes")
    if c is None:
        return dict(STUDY_B_CODES), ("study-B ranges (the study netlist)" if dut.study
                                     else "study-B ranges (design/gyrator_core.yaml has no codes: section)")
    missing = [k for k in CODE_KEYS if k not in c]
    if missing:
        raise InputError(f"design codes: missing {missing} (keys read: {list(CODE_KEYS)})")
    out = {k: (list(c[k]) if k == "bands" else float(c[k])) for k in CODE_KEYS}
    if not (0 < out["c1_min"] < out["c1_max"] and 0 < out["c2_min"] < out["c2_max"]
            and out["trim_min"] < out["trim_max"] and out["bands"]
            and all(b in (1, 2) for b in out["bands"])):
        raise InputError(f"design codes: bad ranges {out}")
    return out, "design/gyrator_core.yaml codes:"


def conditions_of(spec: dict) -> list[tuple[str, str]]:
    c = spec["conditions"]
    return [(k, str(v)) for k in c["corners"]["binding"] for v in c["supplies"]]


def grids(codes: dict) -> dict:
    n_t = int(round((codes["trim_max"] - codes["trim_min"]) / TRIM_STEP_A))
    return dict(
        trims=snap(codes["trim_min"] + i * TRIM_STEP_A for i in range(n_t + 1)),
        c1s=snap(np.geomspace(codes["c1_min"], codes["c1_max"], N_C1)),
        c2s=snap(np.geomspace(codes["c2_min"], codes["c2_max"], N_C2)))


BILIN_TOL = 2e-5     # relative misfit of the bilinear Zin(C1, C2) fit at its 9 simulated points


def _three(lo: float, hi: float, cmin: float, cmax: float) -> list[float]:
    """Three sample values spanning [lo, hi] (widened to at least x1.5 apart), inside [cmin, cmax]."""
    a, b = max(cmin, min(lo, hi / 1.5)), min(cmax, max(hi, lo * 1.5))
    return snap([a, math.sqrt(a * b), b])


def bilinear_fit(rows: list) -> dict:
    """rows: [(C1, C2, Z)] -> the seven coefficients of Z = (a + b x1 + c x2 + d x1 x2) /
    (1 + e x1 + f x2 + g x1 x2), x = C / C_ref (the rows' geometric means); fails closed when the
    rows do not fit it to BILIN_TOL (relative)."""
    c1s = np.array([r[0] for r in rows])
    c2s = np.array([r[1] for r in rows])
    z = np.array([r[2] for r in rows], dtype=complex)
    r1, r2 = float(np.exp(np.mean(np.log(c1s)))), float(np.exp(np.mean(np.log(c2s))))
    x1, x2 = c1s / r1, c2s / r2
    a = np.column_stack([np.ones_like(x1), x1, x2, x1 * x2, -z * x1, -z * x2, -z * x1 * x2]).astype(complex)
    if len(rows) < 8 or np.linalg.matrix_rank(a) < 7:
        raise ngspice.NgspiceError(f"bilinear fit: {len(rows)} points of rank {np.linalg.matrix_rank(a)}: too few")
    coef = np.linalg.lstsq(a, z, rcond=None)[0]
    fit = dict(coef=coef, ref=(r1, r2))
    mis = float(np.max(np.abs(bilinear_eval(fit, c1s, c2s) - z) / np.abs(z)))
    if not mis <= BILIN_TOL:
        raise ngspice.NgspiceError(f"bilinear fit: misfit {mis:.2e} > {BILIN_TOL:g} (Zin is not bilinear in "
                                   "C1, C2 here: is the alter still a single capacitor element?)")
    fit["misfit"] = mis
    return fit


def bilinear_eval(fit: dict, c1, c2):
    a, b, c, d, e, f, g = fit["coef"]
    x1, x2 = np.asarray(c1) / fit["ref"][0], np.asarray(c2) / fit["ref"][1]
    return (a + b * x1 + c * x2 + d * x1 * x2) / (1 + e * x1 + f * x2 + g * x1 * x2)


WARM_C1_GRID = 400          # C1 values (geometric over the range) of the trim solve's Leq crossing
WARM_TRIM_STEP = 20e-6      # the trim solve's first step, A
WARM_TRIM_ITERS = 4         # at most this many trims per target (each a new operating point)
WARM_TRIM_TOL_OHM = 0.5     # |Rloss| at the schematic's C2 that ends the trim solve
WARM_C1 = (0.7, 0.85, 1.0, 1.18, 1.4)   # the local solve's C1 factors around each schematic point
WARM_SPAN = (0.5, 2.0)                   # its C2 lines: the schematic's span widened by these factors
REACH_ROUNDS = 2    # a target out of reach: more trims fitted in the best band after the trim range's ends


def dense_c2(codes: dict, lo: float | None, hi: float | None) -> list[float]:
    """Geometric over the whole C2 range, plus linear over the span estimate (clipped to it)."""
    xs = list(np.geomspace(codes["c2_min"], codes["c2_max"], N_C2_DENSE))
    if lo is not None and hi is not None:
        a, b = sorted((lo, hi))
        a = max(a * SPAN_MARGIN[0], codes["c2_min"])
        b = min(b * SPAN_MARGIN[1], codes["c2_max"])
        if b > a:
            xs += list(np.linspace(a, b, N_C2_SPAN))
    return sorted(set(snap(xs)))


def span_c2(codes: dict, lo: float | None, hi: float | None) -> list[float]:
    """Linear over the span estimate widened by SPAN_MARGIN, inside the C2 range (the C1 refinement);
    without a span estimate, dense_c2."""
    if lo is None or hi is None:
        return dense_c2(codes, None, None)
    a, b = sorted((lo, hi))
    a = max(a * SPAN_MARGIN[0], codes["c2_min"])
    b = min(b * SPAN_MARGIN[1], codes["c2_max"])
    return sorted(set(snap(np.linspace(a, b, N_C2_SPAN)))) if b > a else dense_c2(codes, lo, hi)


def seed_point(chosen: dict, targets) -> dict | None:
    """The chosen point whose operating point seeds every step after the map: in the LAST band any
    chosen point uses, the middle target's point if it is there, else the target nearest the middle.
    A seed in the higher band serves the lower band's points (no gmin stepping at any condition),
    not the reverse: at tt 1.8 V a band-1 seed (the middle target's) left the band-2 points of the
    40 nH target in gmin stepping in every later deck (118 of 351 fixed, 80 of 126 margin points)."""
    mid = sorted(targets)[len(targets) // 2]
    pts = {t: q for t, q in chosen.items() if q is not None}
    if not pts:
        return None
    top = max(q["band"] for q in pts.values())
    return pts[min((t for t, q in pts.items() if q["band"] == top), key=lambda t: (abs(t - mid), t))]


# ------------------------------------------------------------------------------ one condition
class Condition:
    """The runs of one corner / supply; every deck from dut.header and a tests/cases bench."""

    warm: dict | None = None      # a post-layout run's schematic result (None: the schematic maps)

    def __init__(self, corner: str, supply: str, *, spec: dict, netlist: Path, codes: dict,
                 root: Path | None = None, faults: dict | None = None, warm: dict | None = None):
        self.corner, self.supply, self.spec, self.netlist, self.codes = corner, supply, spec, netlist, codes
        self.warm = warm          # the schematic's result of this condition: the map grid is local to it
        self.targets, self.span, self.f0 = targets_of(spec)
        self.dut = D.load(netlist)
        # a wrapped view (an extraction or sch_par around the active cell: pgflow/postlayout.py) carries
        # the wells' pw2dn junctions and many more nodes: the post-layout runs' tolerated lines
        self.wrapped = is_wrapped(netlist)
        self.allow = ALLOW_WARM if (warm is not None or self.wrapped) else ALLOW
        self.base_header = self.header = D.header(corner, supply, netlist=netlist, spec=spec)
        self.root = root or RUN_ROOT / f"{corner}_{supply.replace('.', 'p')}"
        # planted faults (tests): {case: (text, replacement)}, the text must occur in the deck
        self.faults = faults or {}
        self.stats = {"runs": 0, "zin100_points": 0, "ngspice_s": 0.0}

    # -- deck helpers
    def code(self, **kw) -> str:
        return "\n".join(D.code_lines(netlist=self.netlist, spec=self.spec, **kw))

    def prepare(self, band: int | None = None, trim: float | None = None, tag: str = "op") -> None:
        """The fresh operating point at a code (default: the header's) -> `.nodeset` of every node
        for every later deck (tests/cases/map_op.spice says why)."""
        code = self.code(band=band, trim=trim) if (band is not None or trim is not None) else ""
        # from the current seed when there is one (a fresh solve far from it can fail: at ff 1.8 V,
        # band 1, -55 uA, "singular matrix" and "Dynamic gmin stepping failed")
        deck = D.render_case(CASE["op"], dict(HEADER=self.header.rstrip("\n"), CODE=code,
                                              IDD="\n".join(D.idd_lines("IDD 0"))), [])
        r = ngspice.run(deck, self.root / tag, tag, allow=self.allow)
        self.stats["runs"] += 1
        self.stats["ngspice_s"] += r.elapsed_s
        # the port and the DUT's own nodes only: under KLU a .nodeset on a node without a diagonal
        # matrix element (a pin that only an ideal bench source drives, e.g. vg3 of a stand-in DUT)
        # is refused ("KLU mode cannot create a new element") and the solve fails
        # In an R+C post-layout view the extracted cell's nets split into sub-nodes (xdut.xactive.v1.t12):
        # only the nets themselves are seeded (measured: 5177 .nodeset lines made each R+C point 17 s
        # instead of 1.4 s; the nets alone give the same operating point)
        nodes = {k: v for k, v in r.measures.items()
                 if "#" not in k and "[" not in k and (k == "in" or k.startswith("xdut."))
                 and not (k.startswith("xdut.xactive.") and "." in k[len("xdut.xactive."):])}
        idd = [ln.split() for ln in r.stdout.splitlines() if ln.startswith("IDD ")]
        if len(nodes) < 2 or not idd or not float(idd[0][2]) > 0:
            raise ngspice.NgspiceError(f"op: no operating point to seed the condition ({len(nodes)} nodes)")
        op = dict(nodes=nodes, idd_mA=float(idd[0][2]) * 1e3, code=(band, trim))
        prev = getattr(self, "op", None)
        # a new seed solved from the previous one must not sit in the core's second DC state either
        # (every later point is checked against the seed: a dead seed would pass a dead point)
        if prev is not None and op["idd_mA"] < IDD_STATE_FRACTION * prev["idd_mA"]:
            raise ngspice.NgspiceError(f"{tag}: the seed drew {op['idd_mA']:.3g} mA against the previous seed's "
                                       f"{prev['idd_mA']:.3g} mA: the core's second DC state (see map_op.spice)")
        self.op = op
        self.header = self.base_header.rstrip("\n") + "\n* operating point seed (map_op.spice)\n" + "\n".join(
            f".nodeset v({k})={fmt(v)}" for k, v in sorted(nodes.items())) + "\n"
        self.prepared = True

    def check_state(self, tag: str, idd_mA) -> None:
        """Fail closed when an operating point drew far less than the seed: the second DC state."""
        low = [v for v in idd_mA if v < IDD_STATE_FRACTION * self.op["idd_mA"]]
        if low:
            raise ngspice.NgspiceError(f"{tag}: an operating point drew {min(low):.3g} mA against the seed's "
                                       f"{self.op['idd_mA']:.3g} mA: the core's second DC state (see map_op.spice)")

    def idd_echo(self, r: ngspice.Result, tag: str, n: int) -> dict:
        """{index: (Idd mA, core Idd mA)} of the `IDD i` lines of a run; all n present; state-checked."""
        idd = {}
        for ln in r.stdout.splitlines():
            f = ln.split()
            if f[:1] == ["IDD"] and len(f) == 4:
                idd[int(f[1])] = (float(f[2]) * 1e3, float(f[3]) * 1e3)
        if len(idd) != n:
            raise ngspice.NgspiceError(f"{tag}: {len(idd)} of {n} operating points printed")
        self.check_state(tag, [v[0] for v in idd.values()])
        return idd

    def mid_trim(self) -> float:
        return (self.codes["trim_min"] + self.codes["trim_max"]) / 2

    def first_seed(self) -> None:
        if getattr(self, "prepared", False):
            return
        # the first seed: the middle of the trim range (at ff 1.8 V a seed at trim 0 left 4888 of
        # the map's 8602 solves in gmin stepping, 158 s; seeded at -30 uA none, 35 s); if that
        # fresh solve fails, the header's default trim first -- in the condition's first band, not the
        # header's default band (band 1): a code plan without band 1 (bands [2]) seeded from a band-1
        # op must move the band path (vbpb, MPIB) and the trim in one solve, which on z6d's plain
        # schematic at tt 1.62 V failed dynamic gmin stepping ("singular matrix: check node xdut.g9")
        # -- and the middle from there
        band = self.codes["bands"][0]
        mid = dict(band=band, trim=self.mid_trim())
        try:
            self.prepare(**mid)
        except ngspice.NgspiceError:
            self.prepare(band=band, tag="op_default")
            self.prepare(**mid, tag="op_mid")

    def seed_band(self, band: int) -> None:
        """The seed of a band's decks: the operating point at the middle of the trim range in that
        band (the first band's is the first seed; another band's is solved from the current seed)."""
        self.first_seed()
        if self.op.get("code") != (band, self.mid_trim()):
            self.prepare(band=band, trim=self.mid_trim(), tag=f"op_b{band}")

    def run(self, case: str, values: dict, items: list, tag: str, expect_files=(),
            solver: str | None = None) -> ngspice.Result:
        """One bench run at the condition's header; `solver`: another linear-solver line in place of
        the header's (dut.SOLVER_OPTION), e.g. TWIN_SOLVER."""
        self.first_seed()
        header = self.header if solver is None else twin_header(self.header, solver)
        deck = D.render_case(CASE[case], dict(HEADER=header.rstrip("\n"), **values), items)
        if case in self.faults:
            old, new = self.faults[case]
            if old not in deck:
                raise ValueError(f"planted fault: {old!r} is not in the {case} deck")
            deck = deck.replace(old, new)
        r = ngspice.run(deck, self.root / tag, tag, expect_files=list(expect_files),
                        allow=self.allow)
        self.stats["runs"] += 1
        self.stats["ngspice_s"] += r.elapsed_s
        self.stats.setdefault("step_s", {})[tag] = round(r.elapsed_s, 1)
        return r

    # -- Zin at f0 along C2 lines
    def zin_lines(self, lines: list[tuple[int, float, float, list[float]]], tag: str):
        """lines: (band, trim, c1, [c2...]); -> ({line index: (c2, R, L) arrays}, {(band, trim): Idd mA})."""
        items, last = [], None
        ops = []
        for k, (band, trim, c1, c2s) in enumerate(lines):
            if (band, trim) != last:
                ops.append((band, trim))
                items.append(("op", dict(CODE=self.code(trim=trim, band=band),
                                         IDD="\n".join(D.idd_lines(f"IDD {len(ops) - 1}")))))
                last = (band, trim)
            items.append(("line", dict(CODE_C1=self.code(c1=c1), CODE_C2=self.code(c2="$c2v"),
                                       C2S=" ".join(fmt(x) for x in c2s), F0=fmt(self.f0), K=str(k))))
        r = self.run("zin100", dict(F0=fmt(self.f0)), items, tag)
        pts: dict[int, list] = {}
        idd = {}
        for ln in r.stdout.splitlines():
            f = ln.split()
            if f[:1] == ["PT"] and len(f) == 5:
                pts.setdefault(int(f[1]), []).append((float(f[2]), float(f[3]), float(f[4]) / (2 * math.pi * self.f0) * 1e9))
            elif f[:1] == ["IDD"] and len(f) == 4:
                idd[ops[int(f[1])]] = float(f[2]) * 1e3
        self.check_state(tag, idd.values())
        n = sum(len(x[3]) for x in lines)
        got = sum(len(v) for v in pts.values())
        if got != n or len(idd) != len(ops):
            raise ngspice.NgspiceError(f"{tag}: {got} of {n} points, {len(idd)} of {len(ops)} operating points printed")
        self.stats["zin100_points"] += n
        out = {}
        for k, v in pts.items():
            a = np.array(sorted(v))
            out[k] = (a[:, 0], a[:, 1], a[:, 2])
        return out, idd

    def zin_lines_bilinear(self, lines: list[tuple[int, float, float, list[float]]], tag: str):
        """zin_lines for the post-layout (warm) runs, from 9 simulated points per (band, trim).

        C1 and C2 are single capacitor elements (the benches `alter` c.xdut.xc1.c1 / c.xdut.xc2.c1)
        and leave the operating point alone, so at a fixed band, trim and f0 the input impedance of
        the linear small-signal network is a bilinear fraction of them:
            Z = (a + b x1 + c x2 + d x1 x2) / (1 + e x1 + f x2 + g x1 x2),   x = C / C_ref
        (every element enters the network determinant and its cofactors linearly).  Seven complex
        coefficients; a 3 x 3 grid of simulated (C1, C2) points spanning the lines asked for fits them
        by least squares, the two spare points check the fit (BILIN_TOL, fails closed), and every
        asked point is evaluated from it: 9 ngspice points instead of one per point (an R+C point
        costs ~1.4 s, its operating point re-solved by every `ac`).  The final points are simulated
        directly again by the vdrive step (the independent check of every Leq / Rloss figure)."""
        groups: dict = {}
        for k, (band, trim, c1, c2s) in enumerate(lines):
            groups.setdefault((band, trim), []).append(k)
        cache = self.__dict__.setdefault("bilinear_fits", {})
        samples, owner = [], []
        for (band, trim), ks in groups.items():
            if (band, trim) in cache:
                continue      # the fit is exact for any C1, C2 at this band and trim: reuse it
            c1s = [lines[k][2] for k in ks]
            c2s = [x for k in ks for x in lines[k][3]]
            g1 = _three(min(c1s), max(c1s), self.codes["c1_min"], self.codes["c1_max"])
            g2 = _three(min(c2s), max(c2s), self.codes["c2_min"], self.codes["c2_max"])
            for c1 in g1:
                samples.append((band, trim, c1, g2))
                owner.append((band, trim))
        res, idd = self.zin_lines(samples, tag) if samples else ({}, {})
        w = 2 * math.pi * self.f0 * 1e-9
        for key in groups:
            if key in cache:
                idd.setdefault(key, cache[key]["idd_mA"])
                continue
            rows = [(samples[k][2], c2, r + 1j * l * w) for k, o in enumerate(owner) if o == key
                    for c2, r, l in zip(*res[k])]
            cache[key] = dict(bilinear_fit(rows), idd_mA=idd[key])
        fits = cache
        out = {}
        for key, ks in groups.items():
            for k in ks:
                band, trim, c1, c2s = lines[k]
                z = bilinear_eval(fits[key], c1, np.array(sorted(c2s)))
                out[k] = (np.array(sorted(c2s)), np.real(z), np.imag(z) / w)
        self.stats["bilinear_points"] = self.stats.get("bilinear_points", 0) + sum(len(x[3]) for x in lines)
        return out, idd

    # -- the steps
    def step_map(self, g: dict) -> tuple[dict, dict]:
        """One deck per band, each from its band's own seed (seed_band): the same points as one deck
        for every band, without the gmin stepping of a seed in another band."""
        solved, idd = {}, {}
        seeds = {}
        for band in self.codes["bands"]:
            self.seed_band(band)
            seeds[band] = self.op["idd_mA"]
            lines = [(band, trim, c1, g["c2s"]) for trim in g["trims"] for c1 in g["c1s"]]
            res, idd_b = self.zin_lines(lines, f"map_b{band}")
            idd.update(idd_b)
            rows = [(t, c1, c2, r, l) for k, (_, t, c1, _) in enumerate(lines) for c2, r, l in zip(*res[k])]
            solved[band] = M.solve_band(np.array(rows), g["trims"], g["c1s"], self.span)
        self.stats["seed_idd_mA"] = seeds
        return solved, idd

    def step_margin(self, chosen: dict, tag: str = "margin") -> dict:
        items, index = [], []
        for tgt, q in chosen.items():
            if q is None:
                continue
            trims = [t for t in snap(q["trim"] + i * MARGIN_STEP_A for i in range(MARGIN_STEPS))
                     if t <= self.codes["trim_max"]]
            for t in trims:
                for c2 in (q["c2_0"], q["c2_hi"]):
                    index.append((tgt, t))
                    items.append(("point", dict(CODE=self.code(band=q["band"], trim=t, c1=q["c1"], c2=c2),
                                                I=str(len(index) - 1),
                                                IDD="\n".join(D.idd_lines(f"IDD {len(index) - 1}")))))
        r = self.run("margin", {k: fmt(v) for k, v in MARGIN_AC.items()}, items, tag)
        self.idd_echo(r, tag, len(index))
        minre: dict[int, float] = {}
        for ln in r.stdout.splitlines():
            f = ln.split()
            if f[:1] == ["MINRE"] and len(f) == 3:
                minre[int(f[1])] = float(f[2])
        if len(minre) != len(index):
            raise ngspice.NgspiceError(f"margin: {len(minre)} of {len(index)} points printed")
        out = {}
        for tgt in {t for t, _ in index}:
            scan: dict[float, float] = {}
            for i, (t2, tr) in enumerate(index):
                if t2 == tgt:
                    scan[tr] = min(scan.get(tr, math.inf), minre[i])
            trs = sorted(scan)
            worst = [scan[t] for t in trs]
            out[tgt] = dict(trim=M.margin_trim(trs, worst), scan=list(zip(trs, worst)))
        return out

    def step_fixed(self, chosen: dict, g: dict, tag: str = "fixed") -> dict:
        lines, owner = [], []
        for tgt, q in chosen.items():
            if q is None:
                continue
            for c1 in g["c1s"]:
                lines.append((q["band"], q["trim"], c1, g["c2s"]))
                owner.append((tgt, c1))
        res, _ = self.zin_lines(lines, tag)
        out = {}
        for tgt, q in chosen.items():
            if q is None:
                out[tgt] = None
                continue
            per_c1, zero = {}, {}
            for k, (t2, c1) in enumerate(owner):
                if t2 == tgt:
                    f = M.line_figures(*res[k], self.span)
                    if f:
                        per_c1[c1] = dict(trim=q["trim"], **{a: b for a, b in f.items() if a != "slope"})
                    z = M.crossing(*res[k], 0.0)
                    if z:                       # lines whose +-span is not inside the C2 range
                        zero[c1] = dict(trim=q["trim"], c2_0=z[0], l0=z[1])
            for lines in (per_c1, zero):
                p = M.target_point(lines, tgt)
                if p is not None:
                    out[tgt] = dict(band=q["band"], reached=True, **p)
                    break
            else:
                p = M.nearest_point(per_c1, tgt) or M.nearest_point(zero, tgt)
                out[tgt] = None if p is None else dict(band=q["band"], reached=False, **p)
        return out

    def step_c1ref(self, pts: dict, tag: str = "c1ref") -> dict:
        lines, owner = [], []
        for tgt, q in pts.items():
            if q is None or not q["reached"]:
                continue
            c2s = span_c2(self.codes, q.get("c2_lo"), q.get("c2_hi"))
            for fct in C1_REFINE:
                c1 = snap([min(max(q["c1"] * fct, self.codes["c1_min"]), self.codes["c1_max"])])[0]
                lines.append((q["band"], q["trim"], c1, c2s))
                owner.append((tgt, c1))
        if not lines:
            return pts
        res, _ = (self.zin_lines_bilinear if self.warm is not None else self.zin_lines)(lines, tag)
        out = dict(pts)
        for tgt, q in pts.items():
            if q is None or not q["reached"]:
                continue
            per_c1 = self.lines_per_c1(res, owner, tgt, q["trim"])
            p = M.target_point(per_c1, tgt)
            if p is not None:
                out[tgt] = dict(band=q["band"], reached=True, c1_grid=q["c1"], **p)
        return out

    def lines_per_c1(self, res: dict, owner: list, tgt: float, trim: float) -> dict:
        """{C1: the line's figures (mapsolve.line_figures, slope dropped)} of the lines owned by tgt."""
        per_c1 = {}
        for k, (t2, c1) in enumerate(owner):
            if t2 == tgt:
                f = M.line_figures(*res[k], self.span)
                if f:
                    per_c1[c1] = dict(trim=trim, **{a: b for a, b in f.items() if a != "slope"})
        return per_c1

    def step_inv(self, pts: dict, tag: str = "inv") -> tuple[dict, dict]:
        lines, owner = [], []
        for tgt, q in pts.items():
            if q is None:
                continue
            q["c1"] = snap([q["c1"]])[0]
            q["trim"] = snap([q["trim"]])[0]
            lines.append((q["band"], q["trim"], q["c1"], dense_c2(self.codes, q.get("c2_lo"), q.get("c2_hi"))))
            owner.append(tgt)
        res, idd = (self.zin_lines_bilinear if self.warm is not None else self.zin_lines)(lines, tag)
        inv = {}
        raw = {}
        for k, tgt in enumerate(owner):
            c2, r, l = res[k]
            inv[tgt] = M.invariance(c2, r, l, self.span)
            raw[tgt] = dict(c2_F=c2.tolist(), rloss_ohm=r.tolist(), leq_nH=l.tolist())
            # the span's half points (vdrive's extra samples)
            for key, tr in (("m", -self.span / 2), ("p", self.span / 2)):
                x = M.crossing(c2, r, l, tr)
                inv[tgt][f"c2_{key}"] = x[0] if x else None
        return inv, raw

    def check_points(self, pts: dict, inv: dict) -> list[tuple]:
        """[(target, "0" | "hi", band, trim, c1, c2)]: Rloss 0 and +R (clipped to the range)."""
        out = []
        for tgt, q in pts.items():
            if q is None or inv.get(tgt) is None or inv[tgt]["c2_0"] is None:
                continue
            for which, c2 in (("0", inv[tgt]["c2_0"]), ("hi", inv[tgt]["c2_hi"])):
                out.append((tgt, which, q["band"], q["trim"], q["c1"], snap([c2])[0]))
        return out

    def step_wide(self, cps: list, tag: str = "wide") -> dict:
        items, files = [], []
        for i, (tgt, which, band, trim, c1, c2) in enumerate(cps):
            files += [f"w{i}.txt", f"s{i}.txt"]
            items.append(("point", dict(
                CODE=self.code(band=band, trim=trim, c1=c1, c2=c2), IDD="\n".join(D.idd_lines(f"IDD {i}")),
                WRDATA=ngspice.wrdata_lines(f"w{i}.txt", ["v(in)"], DIGITS).rstrip("\n"),
                WRDATA_SRF=ngspice.wrdata_lines(f"s{i}.txt", ["v(in)"], DIGITS).rstrip("\n"))))
        vals = {k: (str(v) if k.startswith("NPD") else fmt(v)) for k, v in WIDE.items()}
        r = self.run("zin_wide", vals, items, tag, expect_files=files)
        idd = self.idd_echo(r, tag, len(cps))
        out = {}
        for i, cp in enumerate(cps):
            w, s = r.wrdata(f"w{i}.txt"), r.wrdata(f"s{i}.txt")
            f, z = np.real(w.col("frequency")), w.col("v(in)")
            fs, zs = np.real(s.col("frequency")), s.col("v(in)")
            out[i] = evaluate_wide(f, z, fs, zs, self.f0)
            if i not in idd:
                raise ngspice.NgspiceError(f"wide: no operating point printed for point {i}")
            out[i]["idd_mA"], out[i]["idd_core_mA"] = idd[i]
        return out

    def step_kick(self, cps: list) -> dict:
        k = KICK
        t2 = k["T1"] + k["TRISE"]
        items, files = [], []
        for i, (tgt, which, band, trim, c1, c2) in enumerate(cps):
            files += [f"ko{i}.txt", f"kl{i}.txt"]
            items.append(("point", dict(
                CODE=self.code(band=band, trim=trim, c1=c1, c2=c2),
                WRDATA_OPEN=ngspice.wrdata_lines(f"ko{i}.txt", ["v(in)", "iddk"], DIGITS).rstrip("\n"),
                WRDATA_LOAD=ngspice.wrdata_lines(f"kl{i}.txt", ["v(in)"], DIGITS).rstrip("\n"))))
        vals = dict(IKICK=fmt(k["IKICK"]), TKICK=fmt(k["TKICK"]), T1=fmt(k["T1"]), T2=fmt(t2),
                    T3=fmt(t2 + k["TKICK"]), T4=fmt(t2 + k["TKICK"] + k["TRISE"]), TSTOP=fmt(k["TSTOP"]),
                    TMAX=fmt(k["TMAX"]), ROPEN=fmt(k["ROPEN"]), RLOAD=fmt(k["RLOAD"]), CBLK=fmt(k["CBLK"]))
        r = self.run("kick", vals, items, "kick", expect_files=files)
        out = {}
        for i, _ in enumerate(cps):
            o, lo = r.wrdata(f"ko{i}.txt"), r.wrdata(f"kl{i}.txt")
            out[i] = evaluate_kick(o.col("time"), np.real(o.col("v(in)")), np.real(o.col("iddk")),
                                   lo.col("time"), np.real(lo.col("v(in)")))
        self.check_state("kick", [k["idd_mA_kick"] for k in out.values()])
        return out

    def step_vdrive(self, pts: dict, inv: dict, cps: list, twin: bool = False):
        items, index, files = [], [], []
        for tgt, q in pts.items():
            v = inv.get(tgt)
            if q is None or v is None or v["c2_0"] is None:
                continue
            c2s = {"lo": v["c2_lo"], "m": v["c2_m"] or (v["c2_lo"] + v["c2_0"]) / 2, "0": v["c2_0"],
                   "p": v["c2_p"] or (v["c2_0"] + v["c2_hi"]) / 2, "hi": v["c2_hi"],
                   "r_min": v["c2_at_r_min"], "r_max": v["c2_at_r_max"]}
            for key, c2 in c2s.items():
                index.append((tgt, key))
                items.append(("point", dict(CODE=self.code(band=q["band"], trim=q["trim"], c1=q["c1"],
                                                           c2=snap([c2])[0]), I=str(len(index) - 1),
                                            IDD="\n".join(D.idd_lines(f"IDD {len(index) - 1}")))))
        for i, (tgt, which, band, trim, c1, c2) in enumerate(cps):
            files += [f"vw{i}.txt", f"vs{i}.txt"]
            items.append(("srf", dict(
                CODE=self.code(band=band, trim=trim, c1=c1, c2=c2),
                WRDATA=ngspice.wrdata_lines(f"vw{i}.txt", ["v(in)", "i(vsns)"], DIGITS).rstrip("\n"),
                WRDATA_SRF=ngspice.wrdata_lines(f"vs{i}.txt", ["v(in)", "i(vsns)"], DIGITS).rstrip("\n"))))
        vals = {k: (str(v) if k.startswith("NPD") else fmt(v)) for k, v in WIDE.items()}
        vals.update(F0=fmt(self.f0), CBLK=fmt(CBLK_VDRIVE))
        r = self.run("vdrive", vals, items, "vdrive", expect_files=files, solver=TWIN_SOLVER if twin else None)
        idd_v = self.idd_echo(r, "vdrive", len(index))
        got = {}
        for ln in r.stdout.splitlines():
            f = ln.split()
            if f[:1] == ["VPT"] and len(f) == 4:
                got[int(f[1])] = (float(f[2]), float(f[3]) / (2 * math.pi * self.f0) * 1e9)
        if len(got) != len(index):
            raise ngspice.NgspiceError(f"vdrive: {len(got)} of {len(index)} points printed")
        vd: dict = {}
        for i, (tgt, key) in enumerate(index):
            vd.setdefault(tgt, {})[key] = dict(rloss_ohm=got[i][0], leq_nH=got[i][1])
        srf, tw = {}, {}
        for i, (tgt, which, *_rest) in enumerate(cps):
            w, s = r.wrdata(f"vw{i}.txt"), r.wrdata(f"vs{i}.txt")
            zc = w.col("v(in)") / w.col("i(vsns)")
            zf = s.col("v(in)") / s.col("i(vsns)")
            try:
                srf[i] = srf_hz((np.real(w.col("frequency")), zc), (np.real(s.col("frequency")), zf), "vdrive")
            except B.BenchError as e:
                srf[i] = None
                vd.setdefault("errors", []).append(str(e))
            if twin:
                tw[i] = twin_verdicts(np.real(w.col("frequency")), zc)
                k = index.index((tgt, {"0": "0", "hi": "hi"}[which]))
                tw[i]["idd_mA_kick"] = idd_v[k][0]
        return (vd, srf, tw) if twin else (vd, srf)

    # -- the post-layout (warm) condition: local to the schematic's final points
    def warm_start(self) -> dict:
        """{target: the schematic's final point of this condition} (maps.json "targets")."""
        got = {}
        for tgt in self.targets:
            w = (self.warm.get("targets") or {}).get(f"{tgt:g}")
            got[tgt] = None if not w or not w.get("point") or not w.get("inv") else dict(
                band=w["point"]["band"], trim=w["point"]["trim"], c1=w["point"]["c1"],
                c2_lo=w["inv"]["c2_lo"], c2_0=w["inv"]["c2_0"], c2_hi=w["inv"]["c2_hi"])
        return got

    def fit_at(self, band: int, trim: float, tag: str) -> dict:
        """The bilinear Zin(C1, C2) fit at f0 for one band and trim (9 simulated points, cached)."""
        trim = snap([trim])[0]
        cache = self.__dict__.setdefault("bilinear_fits", {})
        if (band, trim) not in cache:
            c1, c2 = self.codes["c1_min"], self.codes["c2_min"]
            self.zin_lines_bilinear([(band, trim, c1, [c2]), (band, trim, self.codes["c1_max"],
                                                              [self.codes["c2_max"]])], tag)
        return cache[(band, trim)]

    def rloss_at(self, fit: dict, c2: float, l_target: float) -> float | None:
        """Rloss where Leq = l_target with C2 fixed (C1 solved on a fine geometric grid); None when
        the C1 range does not reach the target at this C2."""
        c1s = np.geomspace(self.codes["c1_min"], self.codes["c1_max"], WARM_C1_GRID)
        z = bilinear_eval(fit, c1s, np.full_like(c1s, c2))
        leq = np.imag(z) / (2 * math.pi * self.f0) * 1e9
        for i in range(len(c1s) - 1):
            a, b = leq[i] - l_target, leq[i + 1] - l_target
            if a == 0 or a * b < 0:
                u = a / (a - b)
                return float(np.real(z[i]) + u * (np.real(z[i + 1]) - np.real(z[i])))
        return None

    def solve_trim(self, tgt: float, q: dict, c2_ref: float) -> float:
        """The trim (band fixed) that puts this target's Rloss-0 point back at the schematic's C2:
        Rloss(trim) at Leq = target and C2 = c2_ref is brought to 0 by the secant rule from the
        schematic's trim (at most WARM_TRIM_ITERS fits; each a new operating point, 9 points)."""
        lo, hi = self.codes["trim_min"], self.codes["trim_max"]
        band = q["band"]
        t0 = q["trim"]
        r0 = self.rloss_at(self.fit_at(band, t0, f"trim{tgt:g}_0"), c2_ref, tgt)
        if r0 is None:
            return t0
        if abs(r0) < WARM_TRIM_TOL_OHM:
            return t0
        t1 = min(max(t0 + WARM_TRIM_STEP, lo), hi)       # the secant finds the direction
        for k in range(1, WARM_TRIM_ITERS):
            r1 = self.rloss_at(self.fit_at(band, t1, f"trim{tgt:g}_{k}"), c2_ref, tgt)
            if r1 is None or abs(r1) < WARM_TRIM_TOL_OHM or r1 == r0:
                return t1 if r1 is not None else t0
            t2 = min(max(t1 - r1 * (t1 - t0) / (r1 - r0), lo), hi)
            t0, r0, t1 = t1, r1, t2
        return t1

    def step_local(self, start: dict, tag: str = "local") -> dict:
        """Per target, at the schematic's band and trim: C2 lines (span_c2 around the schematic's span)
        at WARM_C1 x the schematic's C1 -> the C1 of the target at Rloss 0 and its span
        (mapsolve.target_point, as step_fixed on its map); None where no line brackets the target."""
        lines, owner = [], []
        for tgt, q in start.items():
            if q is None:
                continue
            c2s = span_c2(self.codes, q["c2_lo"] * WARM_SPAN[0], q["c2_hi"] * WARM_SPAN[1])
            for k in WARM_C1:
                c1 = snap([min(max(q["c1"] * k, self.codes["c1_min"]), self.codes["c1_max"])])[0]
                lines.append((q["band"], q["trim"], c1, c2s))
                owner.append((tgt, c1))
        res, _ = self.zin_lines_bilinear(lines, tag)
        out = {}
        for tgt, q in start.items():
            out[tgt] = None
            if q is None:
                continue
            per_c1 = self.lines_per_c1(res, owner, tgt, q["trim"])
            # lines that cross Rloss 0 but not the whole -R..+R span inside the C2 range (as step_fixed):
            # the target is then reached at Rloss 0 and the span ends out of reach are the inv step's
            zero = {}
            for k, (t2, c1) in enumerate(owner):
                z = M.crossing(*res[k], 0.0) if t2 == tgt else None
                if z:
                    zero[c1] = dict(trim=q["trim"], c2_0=z[0], l0=z[1])
            for cand in (per_c1, zero):
                p = M.target_point(cand, tgt)
                if p is not None:
                    out[tgt] = dict(band=q["band"], reached=True, **p)
                    break
            else:
                p = M.nearest_point(per_c1, tgt) or M.nearest_point(zero, tgt)
                out[tgt] = None if p is None else dict(band=q["band"], reached=False, **p)
        return out

    def fit_trims(self, keys: list, tag: str) -> None:
        """The bilinear fits of these (band, trim) not fitted yet, in one run; a run that fails leaves
        the search to the fits there are (stats reach_errors)."""
        cache = self.__dict__.setdefault("bilinear_fits", {})
        want = [k for k in dict.fromkeys(keys) if k not in cache]
        if not want:
            return
        lines = [ln for b, t in want for ln in ((b, t, self.codes["c1_min"], [self.codes["c2_min"]]),
                                                (b, t, self.codes["c1_max"], [self.codes["c2_max"]]))]
        try:
            self.zin_lines_bilinear(lines, tag)
        except ngspice.NgspiceError as e:
            self.stats.setdefault("reach_errors", []).append(str(e).splitlines()[0] if str(e) else "")

    def search_out_of_reach(self, tgt: float) -> dict | None:
        """The record of a target whose Rloss-0 point the local solve did not find (post-layout views):
        the code nearest Rloss 0 at Leq = target over the whole C1 x C2 range (mapsolve.best_at_leq on
        the exact bilinear fits, 9 simulated points per band and trim) at every band and trim fitted
        in this condition, the trim range's ends in every band, and REACH_ROUNDS more trims in the
        best band (mapsolve.next_trim: the secant's zero where Rloss changes sign between trims, else
        halfway towards the better neighbour).  Rloss 0 reached at some (band, trim) -> goal
        "elsewhere" (found away from the code the maps solve from: not measured there); else goal
        "rloss0" with the searched bands and trims in "over"; when no code gives the Leq, goal "leq"
        (mapsolve.nearest_leq).  None when nothing was fitted."""
        cache = self.__dict__.setdefault("bilinear_fits", {})
        self.fit_trims([(b, t) for b in self.codes["bands"]
                        for t in snap([self.codes["trim_min"], self.codes["trim_max"]])], "reach")

        def fits():
            return {k: (lambda c1, c2, f=f: bilinear_eval(f, c1, c2)) for k, f in cache.items()}
        if not cache:
            return None
        b = M.best_at_leq(fits(), self.codes, self.f0, tgt)
        for rnd in range(REACH_ROUNDS):
            if b is None or b["straddles"]:
                break
            t = M.next_trim({k[1]: r for k, r in b["per_fit"].items() if k[0] == b["band"]})
            if t is None or (b["band"], snap([t])[0]) in cache:
                break
            self.fit_trims([(b["band"], snap([t])[0])], f"reach{tgt:g}_{rnd + 1}")
            b = M.best_at_leq(fits(), self.codes, self.f0, tgt)
        searched = sorted(cache)
        if b is not None:
            rec = M.out_of_reach(tgt, "elsewhere" if b["straddles"] else "rloss0", b["rloss"], b["band"],
                                 b["trim"], b["c1"], b["c2"], self.span)
            if not b["straddles"]:
                ts = [k[1] for k in searched]
                rec["over"] = ("searched: " + ", ".join(f"band {band} at {sum(k[0] == band for k in searched)} trims"
                                                        for band in sorted({k[0] for k in searched}))
                               + f" over {min(ts) * 1e6:+.3g}..{max(ts) * 1e6:+.3g} uA")
        else:
            b = M.nearest_leq(fits(), self.codes, self.f0, tgt)
            rec = M.out_of_reach(tgt, "leq", b["leq"], b["band"], b["trim"], b["c1"], b["c2"], self.span)
        rec["searched"] = [dict(band=k[0], trim=k[1]) for k in searched]
        return rec

    def run_warm(self) -> dict:
        """The post-layout run: no map and no margin scan -- every target keeps the schematic's band
        and trim (the schematic's margin scan set it); C1 and the span are solved locally
        (step_local, then step_c1ref), then the schematic run's own steps (inv, wide, kick, vdrive)
        and figures.  Far fewer points than run_all (the extracted netlists cost 10-100x a
        schematic point)."""
        t0 = time.monotonic()
        start = self.warm_start()
        out: dict = dict(corner=self.corner, supply=self.supply, targets_nH=list(self.targets),
                         span_ohm=self.span, warm_start={f"{t:g}": q for t, q in start.items()})
        if not any(start.values()):
            raise InputError("--warm: no schematic point at this condition")
        # the seed in the highest band any target uses, nearest the middle target (seed_point's rule)
        top = max(q["band"] for q in start.values() if q)
        mid = sorted(self.targets)[len(self.targets) // 2]
        seed = next(q for t, q in sorted(start.items(), key=lambda x: (abs(x[0] - mid), x[0]))
                    if q and q["band"] == top)
        self.prepare(band=seed["band"], trim=seed["trim"], tag="op_seed")
        out["seed"] = dict(band=seed["band"], trim=seed["trim"], idd_mA=self.op["idd_mA"])
        # the trim: each target's Rloss-0 point back at the schematic's C2 (the extraction's series R
        # and parasitic C move Rloss by tens of ohms at a fixed code; the C2 range must still hold the
        # span around it)
        out["trims"] = {}
        for tgt, q in start.items():
            if q is None:
                continue
            t = self.solve_trim(tgt, q, q["c2_0"])
            out["trims"][f"{tgt:g}"] = dict(schematic=q["trim"], post=t)
            q["trim"] = snap([t])[0]
        pts = self.step_c1ref(self.step_local(start), "c1ref")
        out["unreached"] = [f"{t:g}" for t, q in pts.items() if q is None or not q.get("reached")]
        # each target out of reach: the best figure and the code where it was found (figures.json
        # <view>/<corner>/<supply>/unreached, printed on THE ONE LIST)
        self.out_of_reach = [r for t, q in sorted(pts.items()) if q is None or not q.get("reached")
                             for r in [self.search_out_of_reach(t)] if r is not None]
        inv, raw = self.step_inv(pts, "inv")
        cps = self.check_points(pts, inv)
        wide = self.step_wide(cps, "wide") if cps else {}
        final = {}
        for tgt in start:
            ws = {cp[1]: wide[i] for i, cp in enumerate(cps) if cp[0] == tgt}
            final[tgt] = dict(point=pts.get(tgt), inv=inv.get(tgt), line=raw.get(tgt), wide=ws,
                              cps=[cp for cp in cps if cp[0] == tgt], margin=None, round=0)
        return self.finish(out, final, t0)

    # -- the whole condition
    def run_all(self) -> dict:
        if self.warm is not None:
            return self.run_warm()
        t0 = time.monotonic()
        if self.root.is_dir() and self.root.resolve().is_relative_to(RUN_ROOT.resolve()):
            shutil.rmtree(self.root)      # this condition's folders of an earlier run (other step tags)
        g = grids(self.codes)
        out: dict = dict(corner=self.corner, supply=self.supply, targets_nH=list(self.targets),
                         span_ohm=self.span, grids={k: len(v) for k, v in g.items()})
        solved, idd_map = self.step_map(g)
        out["idd_map_max_mA"] = max(idd_map.values())
        out["flat_lines"] = {b: {fmt(c1): v for c1, v in s.items()} for b, s in solved.items()}
        chosen = M.choose_points(solved, self.targets, self.codes["bands"])
        out["chosen_flat"] = copy.deepcopy(chosen)
        seed = seed_point(chosen, self.targets)
        if seed is not None:          # re-seed the operating point near the points of every later step
            self.prepare(band=seed["band"], trim=seed["trim"], tag="op_seed")
            out["seed"] = dict(band=seed["band"], trim=seed["trim"], idd_mA=self.op["idd_mA"])
        final: dict = {}
        todo = {t: q for t, q in chosen.items() if q is not None}
        out["rounds"] = []
        for rnd in range(MARGIN_ROUNDS):
            if not todo:
                break
            margin = self.step_margin(todo, f"margin{rnd}")
            for tgt, q in todo.items():
                q["start_trim"] = q["trim"]
                if margin[tgt]["trim"] is not None:
                    q["trim"] = margin[tgt]["trim"]
                else:
                    q["margin_failed"] = True      # kept at its trim: the check will tell
            pts = self.step_c1ref(self.step_fixed(todo, g, f"fixed{rnd}"), f"c1ref{rnd}")
            inv, raw = self.step_inv(pts, f"inv{rnd}")
            cps = self.check_points(pts, inv)
            wide = self.step_wide(cps, f"wide{rnd}")
            redo = {}
            for tgt in todo:
                ws = {cp[1]: wide[i] for i, cp in enumerate(cps) if cp[0] == tgt}
                final[tgt] = dict(point=pts.get(tgt), inv=inv.get(tgt), line=raw.get(tgt), wide=ws,
                                  cps=[cp for cp in cps if cp[0] == tgt], margin=margin[tgt], round=rnd)
                p, v = pts.get(tgt), inv.get(tgt)
                worst = min((w["rez_min_margin_ohm"] for w in ws.values()), default=None)
                if (worst is not None and worst < MARGIN_RECHECK_OHM and margin[tgt]["trim"] is not None
                        and p is not None and v is not None and v["c2_0"] is not None):
                    redo[tgt] = dict(band=p["band"], reached=p["reached"], trim=p["trim"], c1=p["c1"],
                                     c2_lo=v["c2_lo"], c2_0=v["c2_0"], c2_hi=v["c2_hi"], l0=v["l0"])
            out["rounds"].append(dict(margin=margin, redo=sorted(redo)))
            todo = redo
        return self.finish(out, final, t0)

    def finish(self, out: dict, final: dict, t0: float) -> dict:
        """The steps after the points are final (kick, vdrive) and the condition's figures."""
        pts = {t: f["point"] for t, f in final.items()}
        inv = {t: f["inv"] for t, f in final.items() if f["inv"] is not None}
        raw = {t: f["line"] for t, f in final.items()}
        cps = [cp for t in sorted(final) for cp in final[t]["cps"]]
        wide = [final[cp[0]]["wide"][cp[1]] for cp in cps]
        if not cps:      # no target reached (a post-layout view whose Rloss 0 is out of reach)
            vd, srf_v, kick = {}, {}, {}
        elif self.warm is None and not self.wrapped:
            kick = self.step_kick(cps)
            vd, srf_v = self.step_vdrive(pts, inv, cps)
        else:
            # post-layout views: the 400 ns kick costs 10-100x a schematic's on an extracted netlist
            # (measured: > 12 min for the 12 transients of one condition on the C-only view), and on a
            # wrapped view with the wells' pw2dn junctions ngspice's transient stops at the kick's edge
            # ("Timestep too small", measured on sch_par at ff 1.8 V with KLU and with SPARSE; without
            # the junctions SPARSE runs it, KLU reports "out of memory"), so the
            # second method of the stability verdicts is the pole fit of the VOLTAGE-driven bench's
            # Zin (another bench; vdrive already sweeps it at these points) and the supply current's
            # twin is that bench's operating point at the same code (WARM_TWIN; maps.json "twin")
            vd, srf_v, kick = self.step_vdrive(pts, inv, cps, twin=True)
            out["twin"] = WARM_TWIN
        per: dict = {}
        for i, (tgt, which, band, trim, c1, c2) in enumerate(cps):
            c = dict(wide[i], **kick[i], c2=c2, srf_hz_vdrive=srf_v[i])
            per.setdefault(tgt, {})[which] = c
        targets = {}
        for tgt in self.targets:
            q = pts.get(tgt)
            if q is None or inv.get(tgt) is None or tgt not in per or tgt not in vd:
                targets[tgt] = None
                continue
            targets[tgt] = dict(point=q, inv=inv[tgt], line=raw[tgt], check=per[tgt], vdrive=vd[tgt],
                                round=final[tgt]["round"])
        out["targets"] = targets
        figs = M.condition_figures({t: (v and dict(inv=v["inv"], check=v["check"], vdrive=v["vdrive"]))
                                    for t, v in targets.items()}, self.targets)
        out["figures"] = figs
        # targets out of reach: the warm search's records (Rloss 0 not found), a target whose point is
        # only the nearest (the schematic maps: no line brackets the Leq at Rloss 0), the span ends a
        # final code does not reach inside the C2 range
        recs = M.condition_records(self.targets, pts, inv, self.span, getattr(self, "out_of_reach", []))
        out["out_of_reach"] = recs
        out["unreached_figures"] = M.unreached_by_figure(recs, self.targets, figs)
        out["crosscheck"] = M.crosscheck(figs)
        out["stats"] = dict(self.stats, wall_s=time.monotonic() - t0)
        return out


def srf_hz(coarse: tuple, fine: tuple, what: str) -> float:
    """The SRF (benches.srf_refined_hz: the highest downward zero of Im Z, inside the coarse
    bracket, read in the dense sweep), interpolated on Im(1/Z) instead of Im Z: at a parallel
    resonance Im Z swings through +-|Z| within a bandwidth of 1/Q while Im Y = Im(1/Z) crosses 0
    almost linearly (a Q ~ 400 tank read 0.19 % high on Im Z between points 0.46 % apart, 1e-6
    on Im Y)."""
    f0 = B.srf_refined_hz(coarse, fine, what)
    ff, zf = np.asarray(fine[0], float), np.asarray(fine[1])
    k = int(np.searchsorted(ff, f0)) - 1
    k = min(max(k, 0), len(ff) - 2)
    y = (1.0 / zf[k:k + 2]).imag
    if not (y[0] < 0 <= y[1]):          # Im Y crosses from - (inductive) to + (capacitive) here
        return f0
    x = -y[0] / (y[1] - y[0])
    return float(math.exp(math.log(ff[k]) + x * (math.log(ff[k + 1]) - math.log(ff[k]))))


def evaluate_wide(f, z, fs, zs, f0: float) -> dict:
    """Figures of one point's wideband Zin: Leq/Rloss at f0, SRF, Re Zin below the band, Z(f_low),
    and the AAA pole-fit verdicts of Z (open) and 1/(Z + 50) (into 50 ohm)."""
    z0 = B.z_at(f, z, f0)
    out = dict(leq_nH=B.leq_nH(z0, f0), rloss_ohm=z0.real, rez_low_ohm=float(z[0].real))
    below = (f >= MARGIN_AC["FSTART"] * (1 - 1e-9)) & (f <= MARGIN_AC["FSTOP"] * (1 + 1e-9))
    k = int(np.argmin(z.real[below]))
    out.update(rez_min_margin_ohm=float(z.real[below][k]), rez_min_margin_hz=float(f[below][k]))
    try:
        out["srf_hz"] = srf_hz((f, z), (fs, zs), "zin_wide")
    except B.BenchError as e:
        out["srf_hz"], out["srf_error"] = None, str(e)
    for name, h in (("open", z), ("50", 1.0 / (z + S.RLOAD_OHM))):
        try:
            v = S.fit_verdict(f, h)
            out[f"fit_{name}"] = v.stable
            out[f"fit_{name}_rhp"] = [list(p) for p in v.rhp]
            out[f"fit_{name}_residual"] = v.residual
        except S.StabilityError as e:
            out[f"fit_{name}"] = None
            out[f"fit_{name}_error"] = str(e)
    return out


WARM_TWIN = ("post-layout views: the stability verdicts' second method is the AAA pole fit of the "
             "voltage-driven bench's Zin (vdrive), in the kick_* slots; Idd's twin is that bench's "
             "operating point at the same code")


def twin_verdicts(f, z) -> dict:
    """The kick_* slots of a post-layout point from the voltage-driven bench's Zin: the pole-fit
    verdicts of Z (open) and 1/(Z + 50) (into 50 ohm) -- another bench than the wide step's, its fit
    stopped at the noise of its data (stability.TWIN_AAA_TOL)."""
    out = {}
    for name, h in (("open", z), ("50", 1.0 / (z + S.RLOAD_OHM))):
        try:
            v = S.fit_verdict(f, h, tol=S.TWIN_AAA_TOL)
            out[f"kick_{name}"] = v.stable
            out[f"kick_{name}_rhp"] = [list(p) for p in v.rhp]
        except S.StabilityError as e:
            out[f"kick_{name}"] = None
            out[f"kick_{name}_error"] = str(e)
    return out


def evaluate_kick(t, v, idd, tl, vl) -> dict:
    """Kick verdicts (open, 50 ohm) and the open run's supply current over its last third."""
    T = KICK["TSTOP"]
    out = {}
    for name, (tt, vv) in (("open", (t, v)), ("50", (tl, vl))):
        try:
            k = S.kick_verdict(tt, vv, tstop=T, rel_floor=S.KICK_REL_FLOOR)
            out[f"kick_{name}"] = k.stable
            out[f"kick_{name}_growth"] = k.growth
            out[f"kick_{name}_shift_V"] = k.shift_V
        except S.StabilityError as e:
            out[f"kick_{name}"] = None
            out[f"kick_{name}_error"] = str(e)
    last = np.asarray(t) >= 2 * T / 3
    out["idd_mA_kick"] = float(np.mean(np.asarray(idd)[last])) * 1e3
    return out


def point_figures(cond: Condition, band: int, trim: float, c1: float, c2: float) -> dict:
    """Every bench at ONE code point: Zin at f0 (map_zin100), the wideband Zin (SRF, pole fit, Idd
    at the op), the kicks (stability, settled Idd) and the voltage-driven twin (Zin at f0, SRF).
    -> the figures of mapsolve.POINT_CHECKS and the verdicts."""
    c1, c2, trim = snap([c1, c2, trim])
    res, idd = cond.zin_lines([(band, trim, c1, [c2])], "point_zin100")
    _, r, l = res[0]
    cps = [(0.0, "0", band, trim, c1, c2)]
    w = cond.step_wide(cps)[0]
    k = cond.step_kick(cps)[0]
    inv = {0.0: dict(c2_lo=c2, c2_m=c2, c2_0=c2, c2_p=c2, c2_hi=c2, c2_at_r_min=c2, c2_at_r_max=c2)}
    vd, srf = cond.step_vdrive({0.0: dict(band=band, trim=trim, c1=c1)}, inv, cps)
    return dict(leq_nH=float(l[0]), rloss_ohm=float(r[0]), leq_nH_wide=w["leq_nH"], rloss_ohm_wide=w["rloss_ohm"],
                leq_nH_vdrive=vd[0.0]["0"]["leq_nH"], rloss_ohm_vdrive=vd[0.0]["0"]["rloss_ohm"],
                srf_GHz=None if w["srf_hz"] is None else w["srf_hz"] / 1e9,
                srf_GHz_vdrive=None if srf[0] is None else srf[0] / 1e9,
                idd_mA=w["idd_mA"], idd_mA_zin100=idd[(band, trim)], idd_mA_kick=k["idd_mA_kick"],
                **{x: w[x] for x in ("fit_open", "fit_50")}, **{x: k[x] for x in ("kick_open", "kick_50")},
                wide=w, kick=k)


# ------------------------------------------------------------------------------ report
def _f(x, nd=1, scale=1.0, sign=False):
    if x is None:
        return "-"
    return f"{x * scale:+.{nd}f}" if sign else f"{x * scale:.{nd}f}"


def _stab(c: dict) -> str:
    def yn(x):
        return "?" if x is None else ("ok" if x else "RHP")

    def kk(x):
        return "?" if x is None else ("ok" if x else "GROWS")
    return (f"fit {yn(c.get('fit_open'))}/{yn(c.get('fit_50'))}, kick {kk(c.get('kick_open'))}/"
            f"{kk(c.get('kick_50'))}")


def table(results: dict) -> str:
    rows = ["| condition | target nH | band | trim uA | C1 pF | C2 @ -R / 0 / +R fF | Leq @ -R / 0 / +R nH | "
            "Leq change % | Rloss range ohm | Idd mA | stability R0 (open/50) | stability R+R (open/50) | "
            "SRF GHz (R0 / R+R) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cond, r in results.items():
        if "error" in r:
            rows.append(f"| {cond} | run failed: {r['error']} |" + " |" * 11)
            continue
        for tgt in r["targets_nH"]:
            t = r["targets"].get(tgt) if isinstance(r["targets"], dict) else None
            if not t:
                rows.append(f"| {cond} | {tgt:g} | no point |" + " |" * 10)
                continue
            q, v, c = t["point"], t["inv"], t["check"]
            miss = "" if q["reached"] else " (miss: nearest)"
            c0, ch = c.get("0", {}), c.get("hi", {})
            rows.append(
                f"| {cond} | {tgt:g}{miss} | {q['band']} | {_f(q['trim'], 1, 1e6, True)} | {_f(q['c1'], 3, 1e12)} | "
                f"{_f(v['c2_lo'], 0, 1e15)} / {_f(v['c2_0'], 0, 1e15)} / {_f(v['c2_hi'], 0, 1e15)} | "
                f"{_f(v['l_lo'])} / {_f(v['l0'])} / {_f(v['l_hi'])} | {_f(v['shift_pct'])} | "
                f"{_f(v['r_min'], 0)} .. {_f(v['r_max'], 0)} | {_f(c0.get('idd_mA'), 2)} | {_stab(c0)} | {_stab(ch)} | "
                f"{_f(c0.get('srf_hz'), 2, 1e-9)} / {_f(ch.get('srf_hz'), 2, 1e-9)} |")
    return "\n".join(rows)


def figures_table(results: dict) -> str:
    rows = ["| condition | " + " | ".join(M.FIGURES) + " | cross-check |", "|---" * (len(M.FIGURES) + 2) + "|"]
    for cond, r in results.items():
        if "error" in r:
            continue
        f = r["figures"]
        cells = []
        for k in M.FIGURES:
            a, b = f.get(k), f.get(M.SECOND[k])
            if isinstance(a, bool) or isinstance(b, bool) or k == "port_stable":
                cells.append(f"{a} (fit {f.get('port_stable_fit')}, kick {f.get('port_stable_kick')})")
            else:
                cells.append(f"{_f(a, 2)} ({_f(b, 2)})")
        cc = "ok" if not r["crosscheck"] else "; ".join(r["crosscheck"])
        rows.append(f"| {cond} | " + " | ".join(cells) + f" | {cc} |")
    return "\n".join(rows)


# ------------------------------------------------------------------------------ output
def _json_default(o):
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, np.ndarray):
        return o.tolist()
    if isinstance(o, complex):
        return [o.real, o.imag]
    return str(o)


def _clean(x):
    """JSON-safe: float keys -> strings, numpy -> python."""
    if isinstance(x, dict):
        return {(fmt(k) if isinstance(k, float) else str(k) if not isinstance(k, str) else k): _clean(v)
                for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_clean(v) for v in x]
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    if isinstance(x, np.bool_):
        return bool(x)
    return x


def write_figures(path: Path, results: dict, conds: list, full: bool, meta: dict) -> None:
    data = {}
    if path.is_file():
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError:
            raise InputError(f"{path}: unparsable; not overwritten")
    view = data.setdefault(meta.get("view", VIEW), {})
    mine = set(M.ALL_FIGURES) | {UNREACHED}
    if full:
        for corner in list(view):
            for supply in list(view[corner]):
                for k in mine & set(view[corner][supply]):
                    del view[corner][supply][k]
    for (corner, supply), r in zip(conds, results.values()):
        figs = view.setdefault(corner, {}).setdefault(supply, {})
        for k in mine & set(figs):
            del figs[k]
        if "error" in r:
            continue
        for k, v in r["figures"].items():
            if v is None:
                continue
            figs[k] = bool(v) if isinstance(v, (bool, np.bool_)) else float(f"{float(v):.6g}")
        if r.get("unreached_figures"):
            figs[UNREACHED] = _clean(r["unreached_figures"])
    m = data.setdefault("meta", {})
    m.setdefault("codes", {})[meta.get("view", VIEW)] = "continuous"
    m["maps" if meta.get("view", VIEW) == VIEW else f"maps_{meta['view']}"] = meta
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", help="one condition, e.g. tt/1.8")
    ap.add_argument("--workers", type=int, default=MAX_WORKERS)
    ap.add_argument("--netlist", help=f"DUT netlist (default {D.NETLIST})")
    ap.add_argument("--figures", help="figures.json to update (default: the flow's for the committed netlist, "
                                      "build/gyrator_core/maps/figures_dev.json for another)")
    ap.add_argument("--out", help="maps.json path")
    ap.add_argument("--design", help="design yaml the --netlist was made from (a planted-fault cell of "
                                     f"tests/cases brings its own; default {D.DESIGN_YAML})")
    ap.add_argument("--view", default=VIEW, help=f"figures.json key the figures go under ({', '.join(VIEWS)})")
    ap.add_argument("--run-root", help=f"run folders (default {RUN_ROOT})")
    ap.add_argument("--warm", help="maps.json of the schematic run: the map grid is then local around its "
                                   "chosen points (post-layout views; pgflow/postlayout.py)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    if a.view not in VIEWS:
        print(f"maps: input error: --view {a.view}: one of {VIEWS}", file=sys.stderr)
        return EXIT_INPUT
    root = Path(a.run_root) if a.run_root else RUN_ROOT
    warm = None
    if a.warm:
        try:
            warm = json.loads(Path(a.warm).read_text())["conditions"]
        except (OSError, KeyError, json.JSONDecodeError) as e:
            print(f"maps: input error: --warm {a.warm}: {e}", file=sys.stderr)
            return EXIT_INPUT
    if a.design:
        if not a.netlist:
            print("maps: input error: --design needs the --netlist made from it", file=sys.stderr)
            return EXIT_INPUT
        D.DESIGN_YAML = Path(a.design).resolve()     # the bias replicas and the freshness check follow it
    netlist = Path(a.netlist).resolve() if a.netlist else D.NETLIST
    dev = netlist != D.NETLIST.resolve() and netlist != D.NETLIST
    fig_path = Path(a.figures) if a.figures else (RUN_ROOT / "figures_dev.json" if dev else FIGURES_JSON)
    out_path = Path(a.out) if a.out else (RUN_ROOT / "maps_dev.json" if dev else MAPS_JSON)
    try:
        spec = D.load_spec()
        dut = D.load(netlist)
        codes, codes_src = codes_of(dut)
        targets_of(spec)
        conds = conditions_of(spec)
        if a.only:
            want = tuple(a.only.split("/"))
            if want not in conds:
                raise InputError(f"--only {a.only}: not a spec condition ({conds})")
            conds = [want]
        D.header(*conds[0], netlist=netlist, spec=spec)      # renders: the inputs give a deck
    except (D.DutError, InputError, OSError, KeyError) as e:
        print(f"maps: input error: {e}", file=sys.stderr)
        return EXIT_INPUT
    workers = max(1, min(a.workers, MAX_WORKERS, len(conds)))
    print(f"maps: {len(conds)} condition(s), netlist {netlist} ({'study-B' if dut.study else 'schematic'}), "
          f"codes from {codes_src}, {workers} worker(s)", flush=True)

    def one(cv):
        try:
            w = None
            if warm is not None:
                w = warm.get(f"{cv[0]} {cv[1]} V")
                if not w or "targets" not in w:
                    raise InputError(f"--warm: no schematic result for {cv[0]} {cv[1]} V")
            return Condition(*cv, spec=spec, netlist=netlist, codes=codes,
                             root=root / f"{cv[0]}_{cv[1].replace('.', 'p')}", warm=w).run_all()
        except Exception as e:  # keep the other conditions; the row says what failed
            return {"error": f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}",
                    "traceback": traceback.format_exc()}

    with ThreadPoolExecutor(max_workers=workers) as ex:
        res = list(ex.map(one, conds))
    results = {f"{c} {v} V": r for (c, v), r in zip(conds, res)}
    wall = time.monotonic() - t0
    npts = sum(r.get("stats", {}).get("zin100_points", 0) for r in res)
    meta = dict(view=a.view, warm=a.warm, netlist=str(netlist), study_netlist=dut.study, codes=codes, codes_source=codes_src,
                wall_s=round(wall, 1), workers=workers, zin100_points=npts,
                s_per_zin100_point=round(wall * workers / npts, 5) if npts else None,
                date=_dt.datetime.now(_dt.timezone.utc).isoformat(timespec="seconds"))
    try:
        write_figures(fig_path, results, conds, full=not a.only, meta=meta)
    except InputError as e:
        print(f"maps: {e}", file=sys.stderr)
        return EXIT_INPUT
    out_path.parent.mkdir(parents=True, exist_ok=True)
    allres = dict(results)
    if a.only and out_path.is_file():      # a partial run keeps the other conditions of the same netlist
        try:
            old = json.loads(out_path.read_text())
            if (old.get("meta") or {}).get("netlist") == meta["netlist"]:
                allres = {**old.get("conditions", {}), **_clean(results)}
        except json.JSONDecodeError:
            pass
    out_path.write_text(json.dumps(_clean(dict(meta=meta, conditions=allres)), indent=1, default=_json_default))
    print(table(results))
    print()
    print(figures_table(results))
    missing = [f"{c}: {k}" for c, r in results.items() for k in M.ALL_FIGURES
               if "error" in r or r["figures"].get(k) is None]
    for c, r in results.items():
        if "error" in r:
            print(f"{c}: FAILED: {r['error']}", file=sys.stderr)
    print(f"\nwall {wall:.0f} s, {npts} Zin points at f0 ({meta['s_per_zin100_point']} core-s per point incl. "
          f"every other run); figures -> {fig_path}, details -> {out_path}")
    if missing:
        print(f"maps: {len(missing)} figure(s) missing: {missing[:12]}", file=sys.stderr)
        # a post-layout view whose targets are out of reach (no code gives Rloss 0 at the target Leq,
        # maps.json "targets": null, "unreached") ran to its end: its missing figures are measured
        # misses, printed on THE ONE LIST; any run error still fails
        unreached = warm is not None and not any("error" in r for r in results.values())
        if unreached:
            print("maps: post-layout view: the missing figures are targets out of reach (see maps.json)",
                  file=sys.stderr)
            return EXIT_OK
        return EXIT_MISSING
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
