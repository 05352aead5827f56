"""Mismatch Monte Carlo of gyrator_core (issue 6, deliverable 6; spec row mc_yield; issue 12 item 4).

    PYTHONPATH=. taskset -c 0-1 .venv/bin/python sim/gyrator_core/mc.py [--seeds N] [--first K | --extra]
        [--workers 2] [--netlist PATH] [--maps PATH] [--view V] [--figures PATH] [--out DIR]

Seeds 1..N (N = the spec's criterion.seeds, 40, unless --seeds), the mismatch section
spec conditions.mismatch_lib[corner] (tt_mm) at the row's supply (1.62 V), 27 C, the schematic
netlist (dut.py renders the header; --netlist another view's: nothing here depends on which).  The
code (trim, band) stays at its NOMINAL value, the one of the 60 nH / Rloss 0 point of the view's
maps.json (no per-die trim); C1 and C2 are continuous and solved per seed ("best code pair per seed").

Operating point: the core has a second, dead DC state, and from ngspice's own first guess some
mismatch draws land on a non-solution (core C, seeds 3 and 28: g9 at 1.6e15 V, v(in) 6 mV, which the
Newton loop cannot move).  So every deck here gets the maps' operating-point seed: maps.Condition.prepare
(tests/cases/map_op.spice) at the nominal code on the nominal models, its `.nodeset` lines in the
header (op_seed), as every maps deck of the condition has them; and every run tolerates maps.ALLOW
(the kit-model lines ngspice recovers from, e.g. the xhigh_po "out of range for ^" line), nothing else.

Per worker ONE ngspice process loads the kit once and loops over its seeds
(tests/cases/mc_seeds.spice): `setseed N` + `mc_source` (dut.mismatch_lines), the nominal code,
then NEWTON_ITERS steps of a finite-difference Newton solve of (Leq - 60 nH, Rloss) = 0 in
(ln C1, ln C2) inside ngspice (a 3-point C1 x C2 stencil around the current point, interpolated
linearly, each step limited to MAX_STEP in ln C), then a verification AC solve at the best point
evaluated (merit max(|Leq - 60| / 5 %, |Rloss| / 2 ohm)) and a 10 kHz-10 GHz sweep written at
stability.WRDATA_DIGITS (15) digits.  A seed is SOLVED when |Rloss| <= 2 ohm and |Leq - 60| <= 5 %
of 60 (the spec row's criterion, read, never retyped) AND its C1 and C2 lie inside the code ranges the
view's maps searched (maps.json meta.codes: the banks' C1 / C2 ranges, limits inclusive; a seed solved
at a C1 or C2 the banks cannot make is not solved).

Stability of every solved seed by BOTH methods of the maps, port open and into 50 ohm:
  * the pole fit: stability.fit_verdict (AAA, no stability enforced) of Z and of 1/(Z + 50) from the
    sweep (stability_of);
  * the kick: the maps' kick bench (tests/cases/map_kick.spice, maps.KICK, maps.evaluate_kick), one
    process per worker, each seed by `setseed` + `mc_source` at its solved point (run_kicks).
    On a WRAPPED view (an extraction or sch_par around the active cell, maps.is_wrapped) the kick
    cannot run: with the wells' pw2dn junctions ngspice's transient stops at the kick's edge
    ("Timestep too small"), so there, as the maps do on such views, the second method is the pole
    fit of the VOLTAGE-driven bench's Zin (tests/cases/mc_vdrive_wide.spice: the maps' vdrive
    bench, each seed by `setseed` + `mc_source`, its supply current checked against the seed's;
    run_vdrive_fits), in the kick's slots (rec["kick"], method "vdrive_fit"; mc.json
    second_method).  Every run on a wrapped view tolerates maps.ALLOW_WARM, as the maps' do.
Where the two agree the verdict is theirs.  Where they part, or one gave none, the termination is
UNDECIDED -- never a pass -- until the finer method settles it (settle): a dense AC sweep around each
suspect pole (stability.suspect_freqs / windows: the fit's RHP poles or its least damped pole, and
the kick's ringing frequency) fitted together with the wide sweep (stability.fine_verdict; run_fine,
a process per worker).  A seed PASSES when it is solved and both terminations are settled stable; it
is UNDECIDED when solved, no termination settled unstable and one is not settled; else it FAILS.
mc.json and the printed table give per seed and termination: the fit's, the kick's and the settled
verdict and how it was settled.

Independent checks (the gated ones must pass, else exit 1 and figures.json is not written):
  * re-simulation: N_CHECK_SEEDS seeds (the first, the first passing, the one whose C2 moved most)
    in fresh processes seeded by `.option seed=N` (no setseed / mc_source) and read by a
    voltage-driven bench (tests/cases/mc_vdrive.spice) at the found C1/C2: Leq within
    benches.LEQ_REL_TOL, Rloss within benches.RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL |Rloss|;
  * the seeds differ: the spread (std) over seeds of Rloss at the nominal code >= SPREAD_MIN_OHM and
    no two seeds give the same (Leq, Rloss) there;
  * without mismatch (conditions.model_lib, two seeds) the loop lands on the map's point: C1, C2
    within LAND_REL_TOL of the map's, and the two seeds identical.

Outputs (output_path): the spec's draw (seed_base, criterion.seeds) writes build/gyrator_core/mc.json
and figures.json <view>/<corner>/<supply>/mc_pass_seeds; the draw of the reported row mc_extra_seeds
(its `draw: {first, seeds}`; --extra runs it, make mc-extra) writes mc_extra.json and the row's counts
mc_extra_seeds_pass / _undecided / _fail there; any other draw writes mc_<N>.json (seed_base..: make
yield) or mc_<first>-<last>.json and leaves figures.json alone (tests/test_mc.py runs 40..41 of it).
--view names the figures.json view (default schematic); each view has its flow inputs (flow_inputs:
the schematic netlist and maps.json; for another view V build/gyrator_core/gyrator_core.V.spice and
maps_V.json, the defaults of --netlist / --maps then) and its flow outputs (mc_V.json, mc_extra_V.json,
run folders build/gyrator_core/mc_V/; the schematic's without the suffix).  Other inputs than the
view's, or --out, write dev outputs (mc_dev.json, mc_extra_dev.json, figures_dev.json under the run
root) unless --figures names the figures file.  Run folders: build/gyrator_core/mc[_V]/<step>/, or
--out DIR.
"""
from __future__ import annotations

import os

# the pole fits run 2 at a time on 2 cores: one BLAS thread each (set before numpy loads)
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
for _p in (REPO, HERE):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import benches as B  # noqa: E402
import dut as D  # noqa: E402
import maps as MP  # noqa: E402  (the maps' kick bench, reused for the stability cross-check)
import stability as S  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

OUT = BUILD / "gyrator_core"
RUNS = OUT / "mc"
MC_JSON = OUT / "mc.json"
FIGURES_JSON = OUT / "figures.json"
MAPS_JSON = OUT / "maps.json"
VIEW = "schematic"
ROW_ID = "mc_yield"

NEWTON_ITERS = 10         # Newton steps per seed (counted)
REL_STEP = 0.01           # finite-difference step of the stencil, relative to C1 / C2
MAX_STEP = 0.4            # one Newton step changes ln C1 or ln C2 by at most this
DET_MIN = 1e-9            # |det J| (ohm^2 per (ln C)^2, typically 1e2..1e4) below this: no step
IAC_A = 1.0
N_CHECK_SEEDS = 3         # seeds re-simulated in fresh processes
SPREAD_MIN_OHM = 0.5      # std over seeds of Rloss at the nominal code: below this, no mismatch
LAND_REL_TOL = 0.02       # no-mismatch solve vs the map's C1, C2
MAX_WORKERS = 2
# the pole fit reads its sweep at this many digits (stability.WRDATA_DIGITS, as the maps' fit does):
# at ngspice's default 7 the fit ran to AAA_MMAX support points and put spurious "RHP" poles at
# 0.1-3000 MHz into every seed (analysis/attempts/mc_yield.md: seeds 27, 36, 39 of the landed flow)
SWEEP_DIGITS = S.WRDATA_DIGITS
TERMS = ("open", "50ohm")
KICK_KEY = {"open": "open", "50ohm": "50"}          # maps.evaluate_kick's names


class MCError(RuntimeError):
    """The Monte Carlo could not give a verdict (fail closed)."""


def wrapped(netlist: Path | None) -> bool:
    """The netlist is a wrapped view (maps.is_wrapped); None is the schematic's."""
    return netlist is not None and MP.is_wrapped(netlist)


def allow_of(netlist: Path | None) -> tuple:
    """The ngspice lines every run of this netlist tolerates: the maps' (maps.ALLOW), on a wrapped
    view the maps' post-layout list (maps.ALLOW_WARM: the pw2dn junctions' IKR notice, gmin stepping
    from the seeded nets)."""
    return MP.ALLOW_WARM if wrapped(netlist) else MP.ALLOW


#: the second stability method on a wrapped view, in the kick's slots (mc.json second_method)
VDRIVE_TWIN = ("wrapped view: the second stability method is the AAA pole fit of the voltage-driven bench's "
               "Zin (tests/cases/mc_vdrive_wide.spice), in the kick slots (method vdrive_fit): the kick's "
               "transient stops at the kick's edge with the wells' pw2dn junctions")
KICK_METHOD = "the maps' kick bench (tests/cases/map_kick.spice)"


def header(corner: str, supply: str, *, mismatch: bool, netlist: Path | None = None, nodeset: str = "") -> str:
    """dut.py's header (models, DUT, bias emulation, supplies) for the middle of a bench whose own
    comment block is the deck's title: a title line that is not a comment is dropped (ngspice would
    read it as an element).  `nodeset`: the operating-point seed lines (op_seed) appended."""
    h = (D.mismatch_header if mismatch else D.header)(corner, supply, netlist=netlist)
    first, rest = h.split("\n", 1)
    h = h if first.lstrip().startswith(("*", ".")) else rest
    return h.rstrip("\n") + "\n" + nodeset.strip("\n") + "\n" if nodeset.strip() else h


def op_seed(corner: str, supply: str, nom: dict, *, netlist: Path | None = None, root: Path | None = None) -> dict:
    """The maps' operating-point seed at the nominal code: maps.Condition.prepare (a fresh `op` of
    tests/cases/map_op.spice on the nominal models at the code's band and trim, every DUT node) and
    its `.nodeset` lines, as every maps deck of the condition gets them.  Why: the core has a second,
    dead DC state, and from ngspice's own initial guess some mismatch draws land on a non-solution
    (core C, seeds 3 and 28: g9 at 1.6e15 V, v(in) 6 mV) that the Newton loop cannot move; seeded,
    the same draws give a normal core.  -> {nodeset (text), nodes, idd_mA, band, trim}; raises
    ngspice.NgspiceError when there is no operating point (fail closed)."""
    spec = D.load_spec()
    nl = netlist or D.NETLIST
    codes, _ = MP.codes_of(D.load(nl))
    cond = MP.Condition(corner, supply, spec=spec, netlist=nl, codes=codes, root=root or RUNS / "op")
    cond.prepare(band=nom["band"], trim=nom["trim"], tag="op_nominal")
    base = cond.base_header.rstrip("\n")
    if not cond.header.startswith(base) or ".nodeset" not in cond.header[len(base):]:
        raise MCError("maps.Condition.prepare gave no .nodeset lines")
    return dict(nodeset=cond.header[len(base):].strip("\n") + "\n", nodes=cond.op["nodes"],
                idd_mA=cond.op["idd_mA"], band=nom["band"], trim=nom["trim"])


# ------------------------------------------------------------------------------ inputs
def load_spec() -> dict:
    return B.load_yaml(B.SPEC_YAML)


def row(spec: dict, row_id: str = ROW_ID) -> dict:
    for r in spec["electrical_parameters"]:
        if r.get("id") == row_id:
            return r
    raise MCError(f"spec has no row {row_id!r}")


def criterion(spec: dict) -> dict:
    """The pass criterion of a seed, from the spec row (never retyped)."""
    c = row(spec)["criterion"]
    return dict(seeds=int(c["seeds"]), seed_base=int(c["seed_base"]),
                rloss_abs_max_ohm=float(c["rloss_abs_max_ohm"]), leq_target_nH=float(c["leq_target_nH"]),
                leq_tol_pct=float(c["leq_tol_pct"]))


def condition(spec: dict) -> tuple[str, str]:
    """(corner, supply) of the Monte Carlo: the row's supply, the first corner with a mismatch twin."""
    r = row(spec)
    sup = r.get("supplies") or spec["conditions"]["supplies"]
    if len(sup) != 1:
        raise MCError(f"{ROW_ID}: expected one supply, got {sup}")
    mm = spec["conditions"]["mismatch_lib"]
    corner = "tt" if "tt" in mm else next(iter(mm))
    return corner, str(sup[0])


def nominal_point(corner: str, supply: str, target_nH: float, maps_path: Path = MAPS_JSON) -> dict:
    """{trim, band, c1, c2} of the target point (Rloss 0) at one condition, from maps.json
    (sim/gyrator_core/maps.py: conditions["<corner> <supply> V"].targets["<nH>"].point), plus the
    C2 of the span ends (c2_lo, c2_hi) when the map has them."""
    if not Path(maps_path).is_file():
        raise MCError(f"{maps_path} does not exist (run sim/gyrator_core/maps.py first)")
    m = json.loads(Path(maps_path).read_text())
    try:
        t = m["conditions"][f"{corner} {supply} V"]["targets"][f"{target_nH:g}"]
        p = t["point"]
        out = dict(trim=float(p["trim"]), band=int(p["band"]), c1=float(p["c1"]), c2=float(p["c2_0"]))
    except (KeyError, TypeError, ValueError) as e:
        raise MCError(f"{maps_path}: no {target_nH:g} nH point at {corner} {supply} V ({type(e).__name__}: {e})") from e
    if p.get("reached") is False:
        raise MCError(f"{maps_path}: the {target_nH:g} nH point at {corner} {supply} V was not reached")
    for k in ("c2_lo", "c2_hi"):
        if p.get(k) is not None:
            out[k] = float(p[k])
    return out


# ------------------------------------------------------------------------------ the deck
def _fmt(x: float) -> str:
    return f"{x:.9g}"


def _eval_lines(tag: str, x1: str, x2: str, f0: float, netlist: Path | None) -> list[str]:
    """AC solve at (x1, x2) (vector names in the const plot); leaves shell vars r<tag>, l<tag>
    (Re Z, Im Z in ohm) and the vectors r<tag>, l<tag> in the const plot."""
    return [f'set c1s = "$&{x1}"', f'set c2s = "$&{x2}"',
            *D.code_lines(c1="$c1s", c2="$c2s", netlist=netlist),
            f"ac lin 1 {_fmt(f0)} {_fmt(f0)}",
            f"let zr_ = real(v(in)) / {_fmt(IAC_A)}", f"let zi_ = imag(v(in)) / {_fmt(IAC_A)}",
            f'set r{tag} = "$&zr_"', f'set l{tag} = "$&zi_"',
            "destroy all",
            f"let r{tag} = $r{tag}", f"let l{tag} = $l{tag}"]


def seed_block(seed: int, nom: dict, f0: float, target_nH: float, *, leq_tol_nH: float, rloss_tol_ohm: float,
               setseed: bool = True, sweep_file: str | None = None, netlist: Path | None = None) -> list[str]:
    """Control lines of one seed: reseed, nominal code, Newton solve, verification of the best
    point evaluated (merit max(|Leq - target| / leq_tol_nH, |Rloss| / rloss_tol_ohm)), sweep."""
    ltar = 2 * math.pi * f0 * target_nH * 1e-9        # Im Z of the target Leq
    ltol = 2 * math.pi * f0 * leq_tol_nH * 1e-9
    h = REL_STEP
    du = _fmt(math.log(1 + h))
    out = [f"* ---- seed {seed}", "destroy all"]
    if setseed:
        out += D.mismatch_lines(seed)      # re-parses the circuit: every alter is lost, so the code follows
    out += D.code_lines(trim=nom["trim"], band=nom["band"], netlist=netlist)
    out += [f"let x1 = {_fmt(nom['c1'])}", f"let x2 = {_fmt(nom['c2'])}", "let k = 0",
            "let bm = 1e30", "let b1 = x1", "let b2 = x2",
            f"repeat {NEWTON_ITERS}"]
    out += ["let y1 = x1", "let y2 = x2"] + _eval_lines("0", "y1", "y2", f0, netlist)
    out += [f"echo MCIT {seed} $&k $&x1 $&x2 $r0 $l0"]
    out += [f"let y1 = x1 * {1 + h}", "let y2 = x2"] + _eval_lines("1", "y1", "y2", f0, netlist)
    out += ["let y1 = x1", f"let y2 = x2 * {1 + h}"] + _eval_lines("2", "y1", "y2", f0, netlist)
    # Newton in log C (C stays positive; one step moves C by at most a factor e^MAX_STEP)
    out += [f"let f1 = l0 - {_fmt(ltar)}", "let f2 = r0",
            f"let m = abs(f1) / {_fmt(ltol)}", f"let m2 = abs(f2) / {_fmt(rloss_tol_ohm)}",
            "if m2 > m", "let m = m2", "end",
            "if m < bm", "let bm = m", "let b1 = x1", "let b2 = x2", "end",
            f"let j11 = (l1 - l0) / {du}", f"let j21 = (r1 - r0) / {du}",
            f"let j12 = (l2 - l0) / {du}", f"let j22 = (r2 - r0) / {du}",
            "let det = j11 * j22 - j12 * j21",
            # a singular stencil (Z that no longer moves with C) stops the steps: the best point stays
            "let d1 = 0", "let d2 = 0",
            f"if abs(det) > {DET_MIN:g}",
            "let d1 = (0 - f1 * j22 + f2 * j12) / det",
            "let d2 = (0 - f2 * j11 + f1 * j21) / det",
            "end",
            f"if d1 > {MAX_STEP}", f"let d1 = {MAX_STEP}", "end",
            f"if d1 < -{MAX_STEP}", f"let d1 = -{MAX_STEP}", "end",
            f"if d2 > {MAX_STEP}", f"let d2 = {MAX_STEP}", "end",
            f"if d2 < -{MAX_STEP}", f"let d2 = -{MAX_STEP}", "end",
            "let x1 = x1 * exp(d1)", "let x2 = x2 * exp(d2)", "let k = k + 1",
            "end"]
    # verification at the best point evaluated (its own AC solve), then the wide sweep
    out += ["let x1 = b1", "let x2 = b2", "let y1 = x1", "let y2 = x2"] + _eval_lines("v", "y1", "y2", f0, netlist)
    out += [f"echo MCVER {seed} $&x1 $&x2 $rv $lv"]
    if sweep_file:
        a = S.AC
        out += ['set c1s = "$&x1"', 'set c2s = "$&x2"', *D.code_lines(c1="$c1s", c2="$c2s", netlist=netlist),
                f"ac dec {a['NPD']} {_fmt(a['FSTART'])} {_fmt(a['FSTOP'])}",
                ngspice.wrdata_lines(sweep_file, ["v(in)"], SWEEP_DIGITS).rstrip("\n"), "destroy all"]
    return out


def render_seeds_deck(seeds: list[int], *, corner: str, supply: str, nom: dict, f0: float, crit: dict,
                      mismatch: bool = True, sweeps: bool = True, netlist: Path | None = None,
                      nodeset: str = "") -> str:
    """tests/cases/mc_seeds.spice with one control block per seed."""
    ctrl: list[str] = []
    target_nH = crit["leq_target_nH"]
    for s in seeds:
        ctrl += seed_block(s, nom, f0, target_nH, sweep_file=f"z_seed{s}.txt" if sweeps else None,
                           leq_tol_nH=crit["leq_tol_pct"] / 100 * target_nH,
                           rloss_tol_ohm=crit["rloss_abs_max_ohm"], setseed=True, netlist=netlist)
    spec = D.load_spec()
    vals = dict(LIB_SECTION=D.lib_section_of(spec, corner, mismatch=mismatch), LEQ_TARGET_NH=f"{target_nH:g}",
                F0=_fmt(f0), NEWTON_ITERS=str(NEWTON_ITERS), REL_STEP=f"{REL_STEP:g}", IAC=_fmt(IAC_A),
                HEADER=header(corner, supply, mismatch=mismatch, netlist=netlist, nodeset=nodeset).rstrip("\n"),
                CONTROL="\n".join(ctrl))
    return D.template((D.CASES / "mc_seeds.spice").read_text(), vals, "mc_seeds.spice")


def render_vdrive_deck(points: list[dict], *, corner: str, supply: str, f0: float, seed: int | None = None,
                       netlist: Path | None = None, nodeset: str = "") -> str:
    """tests/cases/mc_vdrive.spice: voltage-driven Z at f0 at each point {c1, c2, trim, band}
    (printed as zr<k>, zi<k>), on the mismatch models seeded by `.option seed` when `seed` is given,
    else on the nominal models."""
    spec = D.load_spec()
    mism = seed is not None
    pts = []
    for k, p in enumerate(points):
        pts += D.code_lines(c1=p["c1"], c2=p["c2"], trim=p["trim"], band=p["band"], netlist=netlist)
        pts += [f"ac lin 1 {_fmt(f0)} {_fmt(f0)}", "let zz = v(in) / i(vsns)", f"let zr{k} = real(zz)",
                f"let zi{k} = imag(zz)", f"print zr{k} zi{k}", "destroy all"]
    vals = dict(LIB_SECTION=D.lib_section_of(spec, corner, mismatch=mism),
                SEED_TEXT=f"mismatch seeded at parse time by `.option seed={seed}` (no setseed, no mc_source)"
                if mism else "no mismatch",
                SEED_LINE=f".option seed={seed}" if mism else "", VAC="1", CBLK=_fmt(B.CBLK_F), F0=_fmt(f0),
                HEADER=header(corner, supply, mismatch=mism, netlist=netlist, nodeset=nodeset).rstrip("\n"),
                POINTS="\n".join(pts))
    return D.template((D.CASES / "mc_vdrive.spice").read_text(), vals, "mc_vdrive.spice")


def vdrive_z(result, n: int, f0: float) -> list[dict]:
    """[{leq_nH, rloss_ohm}] of the n points of an mc_vdrive run."""
    w = 2 * math.pi * f0
    out = []
    for k in range(n):
        if f"zr{k}" not in result.measures or f"zi{k}" not in result.measures:
            raise MCError(f"{result.name}: point {k} not printed")
        out.append(dict(leq_nH=result.measures[f"zi{k}"] / w * 1e9, rloss_ohm=result.measures[f"zr{k}"]))
    return out


# ------------------------------------------------------------------------------ parsing, verdicts
def parse_seeds(stdout: str, seeds: list[int], f0: float) -> dict[int, dict]:
    """Per seed: the Newton trace (MCIT) and the verified point (MCVER); fails closed on a gap."""
    w = 2 * math.pi * f0
    out: dict[int, dict] = {s: {"seed": s, "trace": []} for s in seeds}
    for ln in stdout.splitlines():
        f = ln.split()
        if not f or f[0] not in ("MCIT", "MCVER"):
            continue
        try:
            vals = [float(x) for x in f[1:]]
        except ValueError:
            raise MCError(f"non-numeric Monte Carlo line {ln!r}") from None
        s = int(vals[0])
        if s not in out:
            raise MCError(f"line for a seed not run: {ln!r}")
        if f[0] == "MCIT" and len(vals) == 6:
            _, k, x1, x2, r, im = vals
            out[s]["trace"].append(dict(k=int(k), c1=x1, c2=x2, rloss_ohm=r, leq_nH=im / w * 1e9))
        elif f[0] == "MCVER" and len(vals) == 5:
            _, x1, x2, r, im = vals
            out[s].update(c1=x1, c2=x2, rloss_ohm=r, leq_nH=im / w * 1e9)
        else:
            raise MCError(f"malformed Monte Carlo line {ln!r}")
    for s, rec in out.items():
        if "c1" not in rec or len(rec["trace"]) != NEWTON_ITERS:
            raise MCError(f"seed {s}: {len(rec['trace'])} of {NEWTON_ITERS} Newton steps and "
                          f"{'a' if 'c1' in rec else 'no'} verification printed")
        if not all(math.isfinite(rec[k]) for k in ("c1", "c2", "rloss_ohm", "leq_nH")):
            raise MCError(f"seed {s}: non-finite result {rec}")
        rec["nominal_code"] = {"leq_nH": rec["trace"][0]["leq_nH"], "rloss_ohm": rec["trace"][0]["rloss_ohm"]}
    return out


def fit_record(v: "S.FitVerdict") -> dict:
    return dict(stable=bool(v.stable), rhp_poles=[list(map(float, q)) for q in v.rhp],
                poles=[list(map(float, q)) for q in v.poles], n_poles=v.n_poles, residual=v.residual)


def stability_of(f: np.ndarray, z: np.ndarray, tol: float = S.AAA_TOL) -> dict:
    """The pole fit (stability.fit_verdict, as the maps run it) of the open port (Z) and into
    RLOAD_OHM (1/(Z + RLOAD_OHM)): per termination {stable, rhp_poles, poles, n_poles, residual}; a
    fit that does not converge gives stable None with the reason (no verdict: the seed is undecided
    until the finer method gives one).  Beside the fits (not a verdict): the most negative Re Z
    below the trusted band's top and where."""
    out = {}
    for term, F in zip(TERMS, (z, 1.0 / (z + S.RLOAD_OHM))):
        try:
            with np.errstate(divide="ignore", invalid="ignore"):   # AAA's own support-point columns
                out[term] = fit_record(S.fit_verdict(f, F, tol=tol))
        except S.StabilityError as e:
            out[term] = dict(stable=None, error=str(e))
    band = f <= f[-1] / S.EDGE
    k = int(np.argmin(np.real(z[band])))
    out["min_rez_ohm"], out["min_rez_f_Hz"] = float(np.real(z[band][k])), float(f[band][k])
    return out


def code_ranges(maps_path: Path = MAPS_JSON) -> dict:
    """{"c1": (min, max), "c2": (min, max)} in F: the code ranges the view's maps searched (maps.json
    meta.codes, written by sim/gyrator_core/maps.py from design/gyrator_core.yaml codes:), the C1 / C2 a
    seed's solution may use.  Missing or garbled: MCError (no count without them)."""
    try:
        c = json.loads(Path(maps_path).read_text())["meta"]["codes"]
        out = {k: (float(c[f"{k}_min"]), float(c[f"{k}_max"])) for k in ("c1", "c2")}
    except (OSError, KeyError, TypeError, ValueError) as e:
        raise MCError(f"{maps_path}: no code ranges in meta.codes ({type(e).__name__}: {e})") from e
    if not all(math.isfinite(a) and math.isfinite(b) and 0 < a < b for a, b in out.values()):
        raise MCError(f"{maps_path}: bad code ranges {out}")
    return out


def in_code_range(rec: dict, codes: dict) -> bool:
    """C1 and C2 of the seed's point inside the code ranges (limits inclusive)."""
    return all(codes[k][0] <= rec[k] <= codes[k][1] for k in ("c1", "c2"))


def seed_solved(rec: dict, crit: dict) -> bool:
    """The spec's criterion on the verified point (limits inclusive) and, when the criterion carries the
    maps' code ranges (crit["codes"], always in a run: _main), C1 and C2 inside them."""
    leq_ok = abs(rec["leq_nH"] - crit["leq_target_nH"]) <= crit["leq_tol_pct"] / 100 * crit["leq_target_nH"]
    r_ok = abs(rec["rloss_ohm"]) <= crit["rloss_abs_max_ohm"]
    codes_ok = in_code_range(rec, crit["codes"]) if "codes" in crit else True
    return bool(leq_ok and r_ok and codes_ok)


def seed_passes(rec: dict, crit: dict) -> bool:
    """The spec's criterion and a port SETTLED stable open and into 50 ohm (rec["stable"] is True:
    an undecided seed, None, is not a pass)."""
    return seed_solved(rec, crit) and rec.get("stable") is True


def seed_status(rec: dict, crit: dict) -> str:
    """pass | undecided (solved, no termination settled unstable, one not settled) | fail."""
    if seed_passes(rec, crit):
        return "pass"
    if seed_solved(rec, crit) and rec.get("stable") is None and "verdict" in rec:
        return "undecided"
    return "fail"


def counts_of(recs: list[dict], crit: dict) -> dict:
    """{pass, undecided, fail}: every seed counted once."""
    out = {"pass": 0, "undecided": 0, "fail": 0}
    for r in recs:
        out[seed_status(r, crit)] += 1
    return out


# ------------------------------------------------------------------------------ the verdicts
def settle(fit: bool | None, kick: bool | None, fine: bool | None = None, fine_how: str = "") -> tuple[bool | None, str]:
    """(settled verdict, how) of one termination: the fit's and the kick's when they agree; where
    they part (or one gave none) the finer method's (`fine`, None: not run or no verdict), else
    None (undecided)."""
    if fit is not None and kick is not None and fit is kick:
        return fit, "fit and kick agree"
    part = f"fit {_yn(fit)} / kick {_yn(kick)}"
    if fine is None:
        return None, f"undecided ({part}; {fine_how or 'no finer verdict'})"
    return fine, f"{fine_how} ({part})"


def _yn(x: bool | None) -> str:
    return "none" if x is None else ("stable" if x else "unstable")


def seed_verdict(rec: dict) -> None:
    """rec["verdict"] per termination {fit, kick, fine, settled, how} from rec["stability"] (the fit),
    rec["kick"] and rec["fine"] (the finer method, where it ran); rec["stable"]: True when both are
    settled stable, False when one is settled unstable, None (undecided) otherwise."""
    v = {}
    for t in TERMS:
        fit = rec["stability"][t].get("stable")
        kick = (rec.get("kick") or {}).get(t, {}).get("stable")
        fine = (rec.get("fine") or {}).get(t)
        settled, how = settle(fit, kick, None if fine is None else fine.get("stable"),
                              "" if fine is None else fine["how"])
        v[t] = dict(fit=fit, kick=kick, fine=None if fine is None else fine.get("stable"), settled=settled, how=how)
    s = [v[t]["settled"] for t in TERMS]
    rec["stable"] = False if any(x is False for x in s) else (True if all(x is True for x in s) else None)
    v["settled"] = {True: "stable", False: "unstable", None: "undecided"}[rec["stable"]]
    rec["verdict"] = v


def undecided_terms(rec: dict) -> list[str]:
    """Terminations whose fit and kick part (or gave none): they go to the finer method."""
    return [t for t in TERMS if settle(rec["stability"][t].get("stable"),
                                       (rec.get("kick") or {}).get(t, {}).get("stable"))[0] is None]


def resim_agrees(main: dict, other: dict) -> tuple[bool, dict]:
    """Leq within benches.LEQ_REL_TOL, Rloss within RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL |Rloss|."""
    dl = abs(other["leq_nH"] - main["leq_nH"]) / abs(main["leq_nH"])
    dr = abs(other["rloss_ohm"] - main["rloss_ohm"])
    lim_r = B.RLOSS_ABS_TOL_OHM + B.RLOSS_REL_TOL * abs(main["rloss_ohm"])
    ok = dl <= B.LEQ_REL_TOL and dr <= lim_r
    return ok, dict(leq_rel_dev=dl, leq_rel_lim=B.LEQ_REL_TOL, rloss_dev_ohm=dr, rloss_lim_ohm=lim_r)


def spread_ok(records: list[dict]) -> tuple[bool, dict]:
    """The seeds differ: std of Rloss at the nominal code >= SPREAD_MIN_OHM, no two seeds equal."""
    r = np.array([x["nominal_code"]["rloss_ohm"] for x in records])
    l = np.array([x["nominal_code"]["leq_nH"] for x in records])
    pairs = {(round(a, 9), round(b, 9)) for a, b in zip(r, l)}
    std = float(np.std(r)) if len(r) > 1 else 0.0
    ok = std >= SPREAD_MIN_OHM and len(pairs) == len(records)
    return ok, dict(rloss_std_ohm=std, leq_std_nH=float(np.std(l)) if len(l) > 1 else 0.0,
                    distinct=len(pairs), n=len(records), min_std_ohm=SPREAD_MIN_OHM)


def lands_on_nominal(recs: list[dict], nom: dict) -> tuple[bool, dict]:
    """Without mismatch the solve gives the map's C1, C2 (within LAND_REL_TOL), every seed the same."""
    d1 = max(abs(r["c1"] / nom["c1"] - 1) for r in recs)
    d2 = max(abs(r["c2"] / nom["c2"] - 1) for r in recs)
    same = len({(r["c1"], r["c2"], r["rloss_ohm"], r["leq_nH"]) for r in recs}) == 1
    return (d1 <= LAND_REL_TOL and d2 <= LAND_REL_TOL and same,
            dict(c1_rel_dev=d1, c2_rel_dev=d2, lim=LAND_REL_TOL, seeds_identical=same))


# ------------------------------------------------------------------------------ running
def chunks(seeds: list[int], n: int) -> list[list[int]]:
    n = max(1, min(n, len(seeds)))
    k, r = divmod(len(seeds), n)
    out, i = [], 0
    for j in range(n):
        m = k + (1 if j < r else 0)
        out.append(seeds[i:i + m])
        i += m
    return out


def _run_part(job: tuple) -> list[dict]:
    """One worker: its ngspice run (all its seeds), then its pole fits (in the same process)."""
    deck, run_dir, part, f0, sweeps, allow = job
    files = [f"z_seed{s}.txt" for s in part] if sweeps else []
    res = ngspice.run(deck, run_dir, "mc_seeds", expect_files=files, allow=allow)
    parsed = parse_seeds(res.stdout, part, f0)
    recs = []
    for s in part:
        rec = parsed[s]
        if sweeps:
            tab = res.wrdata(f"z_seed{s}.txt")
            rec["stability"] = stability_of(np.real(tab.col("frequency")), tab.col("v(in)") / IAC_A)
            rec["sweep"] = str(Path(run_dir) / f"z_seed{s}.txt")     # the finer method fits it again
        recs.append(rec)
    return recs


def run_seeds(seeds: list[int], *, corner: str, supply: str, nom: dict, f0: float, crit: dict, tag: str,
              mismatch: bool = True, workers: int = MAX_WORKERS, sweeps: bool = True,
              netlist: Path | None = None, op: dict | None = None, root: Path | None = None) -> list[dict]:
    """The seeds split over `workers` processes, each one ngspice run (one kit load) + its fits;
    `op`: the operating-point seed (op_seed) whose `.nodeset` lines go into the deck; run folders
    under `root` (default RUNS) / tag."""
    nodeset = op["nodeset"] if op else ""
    parts = chunks(seeds, workers)
    jobs = [(render_seeds_deck(part, corner=corner, supply=supply, nom=nom, f0=f0, crit=crit,
                               mismatch=mismatch, sweeps=sweeps, netlist=netlist, nodeset=nodeset),
             (root or RUNS) / tag / f"w{i}", part, f0, sweeps, allow_of(netlist)) for i, part in enumerate(parts)]
    if len(jobs) == 1:
        return _run_part(jobs[0])
    with ProcessPoolExecutor(max_workers=len(jobs)) as ex:
        out = list(ex.map(_run_part, jobs))
    return [r for part in out for r in part]


def resimulate(recs: list[dict], *, corner: str, supply: str, nom: dict, f0: float,
               netlist: Path | None = None, op: dict | None = None) -> list[dict]:
    """Fresh processes seeded by `.option seed`, voltage-driven bench, at the found C1/C2."""
    nodeset = op["nodeset"] if op else ""
    jobs = [(render_vdrive_deck([dict(c1=r["c1"], c2=r["c2"], trim=nom["trim"], band=nom["band"])], corner=corner,
                                supply=supply, f0=f0, seed=r["seed"], netlist=netlist, nodeset=nodeset),
             RUNS / "check" / f"seed{r['seed']}", "mc_vdrive", dict(expect=["zr0", "zi0"])) for r in recs]
    res = ngspice.run_many(jobs, workers=min(MAX_WORKERS, len(jobs)), allow=allow_of(netlist))
    return [dict(seed=r["seed"], **vdrive_z(x, 1, f0)[0]) for r, x in zip(recs, res)]


def check_seeds(recs: list[dict], n: int = N_CHECK_SEEDS) -> list[dict]:
    """Deterministic choice: the first seed, the first passing seed (so that a "stable" verdict is
    cross-checked too), then the seeds whose C2 and C1 moved most from the median."""
    if len(recs) <= n:
        return list(recs)
    c1m = np.median([r["c1"] for r in recs])
    c2m = np.median([r["c2"] for r in recs])
    chosen = [recs[0]]
    passing = [r for r in recs if r.get("pass")]
    if passing and passing[0] is not recs[0]:
        chosen.append(passing[0])
    for key, med in (("c2", c2m), ("c1", c1m)):
        for r in sorted(recs, key=lambda r: -abs(r[key] / med - 1)):
            if r not in chosen:
                chosen.append(r)
                break
    return chosen[:n]


def kick_items(recs: list[dict], nom: dict, netlist: Path | None = None) -> tuple[list, list[str]]:
    """The maps' kick bench blocks (tests/cases/map_kick.spice `point`), one per seed: `setseed` +
    `mc_source` (the seed's draw, as in the seeds' run), the nominal code and the seed's C1/C2."""
    items, files = [], []
    for j, r in enumerate(recs):
        code = D.mismatch_lines(r["seed"]) + D.code_lines(c1=r["c1"], c2=r["c2"], trim=nom["trim"], band=nom["band"],
                                                          netlist=netlist)
        items.append(("point", dict(
            CODE="\n".join(code),
            WRDATA_OPEN=ngspice.wrdata_lines(f"ko{j}.txt", ["v(in)", "iddk"], MP.DIGITS).rstrip("\n"),
            WRDATA_LOAD=ngspice.wrdata_lines(f"kl{j}.txt", ["v(in)"], MP.DIGITS).rstrip("\n"))))
        files += [f"ko{j}.txt", f"kl{j}.txt"]
    return items, files


def render_kick_deck(recs: list[dict], *, corner: str, supply: str, nom: dict, netlist: Path | None = None,
                     nodeset: str = "") -> tuple[str, list[str]]:
    """maps.py's kick bench (its template and maps.KICK) on the mismatch models, one block per seed."""
    k = MP.KICK
    t2 = k["T1"] + k["TRISE"]
    vals = dict(HEADER=header(corner, supply, mismatch=True, netlist=netlist, nodeset=nodeset).rstrip("\n"),
                IKICK=MP.fmt(k["IKICK"]), TKICK=MP.fmt(k["TKICK"]), T1=MP.fmt(k["T1"]), T2=MP.fmt(t2),
                T3=MP.fmt(t2 + k["TKICK"]), T4=MP.fmt(t2 + k["TKICK"] + k["TRISE"]), TSTOP=MP.fmt(k["TSTOP"]),
                TMAX=MP.fmt(k["TMAX"]), ROPEN=MP.fmt(k["ROPEN"]), RLOAD=MP.fmt(k["RLOAD"]), CBLK=MP.fmt(k["CBLK"]))
    items, files = kick_items(recs, nom, netlist)
    return D.render_case(MP.CASE["kick"], vals, items), files


def kick_record(t, v, idd, tl, vl, idd_op_mA: float) -> dict:
    """Per termination {stable, growth, shift_V, ring_Hz, error}: maps.evaluate_kick's verdicts (the
    maps' own reading of the bench) and, where the kick did not decay, its ringing frequency
    (stability.ring_hz, a suspect of the finer method).  A kick whose supply current is below
    maps.IDD_STATE_FRACTION of the operating-point seed's sat in the core's second DC state: no
    verdict (None: the seed is undecided, never a pass)."""
    e = MP.evaluate_kick(t, v, idd, tl, vl)
    dead = not e["idd_mA_kick"] >= MP.IDD_STATE_FRACTION * idd_op_mA
    out = {"idd_mA": e["idd_mA_kick"]}
    for term, (tt, vv) in zip(TERMS, ((t, v), (tl, vl))):
        kk = KICK_KEY[term]
        x = dict(stable=None if dead else e.get(f"kick_{kk}"), growth=e.get(f"kick_{kk}_growth"),
                 shift_V=e.get(f"kick_{kk}_shift_V"))
        if dead:
            x["error"] = (f"supply current {e['idd_mA_kick']:.3g} mA against the seed's {idd_op_mA:.3g} mA: "
                          "the second DC state")
        elif f"kick_{kk}_error" in e:
            x["error"] = e[f"kick_{kk}_error"]
        x["ring_Hz"] = S.ring_hz(tt, vv, MP.KICK["TSTOP"]) if x["stable"] is False else None
        out[term] = x
    return out


def _kick_part(job: tuple) -> list[dict]:
    deck, run_dir, n, idd_op, files, allow = job
    r = ngspice.run(deck, run_dir, "mc_kick", expect_files=files, allow=allow)
    out = []
    for j in range(n):
        o, lo = r.wrdata(f"ko{j}.txt"), r.wrdata(f"kl{j}.txt")
        out.append(kick_record(np.real(o.col("time")), np.real(o.col("v(in)")), np.real(o.col("iddk")),
                               np.real(lo.col("time")), np.real(lo.col("v(in)")), idd_op))
    return out


def _second_method(recs: list[dict], render, part_fn, *, corner: str, supply: str, nom: dict, op: dict,
                   tag: str, workers: int, netlist: Path | None, root: Path | None) -> None:
    """One deck per worker over the seeds of `recs` (render: its deck and files; part_fn: reads a part's
    verdicts), run side by side, each seed's verdict into rec["kick"] (run folders under `root`, default
    RUNS, / tag)."""
    if not recs:
        return
    parts = [recs[i::max(1, workers)] for i in range(max(1, min(workers, len(recs))))]
    jobs = []
    for i, part in enumerate(parts):
        deck, files = render(part, corner=corner, supply=supply, nom=nom, netlist=netlist, nodeset=op["nodeset"])
        jobs.append((deck, (root or RUNS) / tag / f"w{i}", len(part), op["idd_mA"], files, allow_of(netlist)))
    if len(jobs) == 1:
        res = [part_fn(jobs[0])]
    else:
        with ProcessPoolExecutor(max_workers=len(jobs)) as ex:
            res = list(ex.map(part_fn, jobs))
    for part, ks in zip(parts, res):
        for r, k in zip(part, ks):
            r["kick"] = k


def run_kicks(recs: list[dict], *, corner: str, supply: str, nom: dict, op: dict, tag: str = "kick",
              workers: int = MAX_WORKERS, netlist: Path | None = None, root: Path | None = None, **_) -> None:
    """The kick (second method) at every seed of `recs`, into rec["kick"]: one process per worker
    (run folders under `root`, default RUNS, / tag)."""
    _second_method(recs, render_kick_deck, _kick_part, corner=corner, supply=supply, nom=nom, op=op, tag=tag,
                   workers=workers, netlist=netlist, root=root)


def _fit_of(fv: dict) -> "S.FitVerdict | None":
    """A fit record (fit_record) as stability.FitVerdict; None when it gave no verdict."""
    if fv.get("stable") is None:
        return None
    return S.FitVerdict(stable=fv["stable"], rhp=[tuple(q) for q in fv["rhp_poles"]],
                        poles=[tuple(q) for q in fv["poles"]])


def render_twin_deck(recs: list[dict], *, corner: str, supply: str, nom: dict, netlist: Path | None = None,
                     nodeset: str = "") -> tuple[str, list[str]]:
    """tests/cases/mc_vdrive_wide.spice (the second method on a wrapped view), one block per seed:
    `setseed` + `mc_source`, the nominal code and the seed's C1 / C2, the operating point's supply
    current (`IDD <j>`), the voltage-driven sweep over stability.AC written at SWEEP_DIGITS; on the
    maps' twin solver (maps.TWIN_SOLVER: KLU's port current is noisy with the pw2dn junctions)."""
    a = S.AC
    items, files = [], []
    for j, r in enumerate(recs):
        code = D.mismatch_lines(r["seed"]) + D.code_lines(c1=r["c1"], c2=r["c2"], trim=nom["trim"], band=nom["band"],
                                                          netlist=netlist)
        items.append(("seed", dict(SEED=str(r["seed"]), CODE="\n".join(code), IDD="\n".join(D.idd_lines(f"IDD {j}")),
                                   WRDATA=ngspice.wrdata_lines(f"vw{j}.txt", ["v(in)", "i(vsns)"],
                                                               SWEEP_DIGITS).rstrip("\n"))))
        files.append(f"vw{j}.txt")
    spec = D.load_spec()
    vals = dict(HEADER=MP.twin_header(header(corner, supply, mismatch=True, netlist=netlist, nodeset=nodeset)
                                      ).rstrip("\n"),
                LIB_SECTION=D.lib_section_of(spec, corner, mismatch=True), VAC="1", CBLK=_fmt(MP.CBLK_VDRIVE),
                NPD=str(a["NPD"]), FSTART=_fmt(a["FSTART"]), FSTOP=_fmt(a["FSTOP"]))
    return D.render_case(D.CASES / "mc_vdrive_wide.spice", vals, items), files


def twin_record(f: np.ndarray, z: np.ndarray, idd_mA: float, idd_op_mA: float) -> dict:
    """The second method's record on a wrapped view, in the kick's form: per termination the pole fit
    (stability_of at stability.TWIN_AAA_TOL: {stable, rhp_poles, poles, ...}, ring_Hz None) of the
    voltage-driven Zin; a supply
    current below maps.IDD_STATE_FRACTION of the operating-point seed's (or not a number) sat in the
    core's second DC state: no verdict (the seed is undecided, never a pass)."""
    st = stability_of(f, z, tol=S.TWIN_AAA_TOL)
    dead = not idd_mA >= MP.IDD_STATE_FRACTION * idd_op_mA
    out = {"method": "vdrive_fit", "idd_mA": idd_mA}
    for t in TERMS:
        x = dict(st[t], ring_Hz=None)
        if dead:
            x["stable"] = None
            x["error"] = (f"supply current {idd_mA:.3g} mA against the seed's {idd_op_mA:.3g} mA: "
                          "the second DC state")
        out[t] = x
    return out


def _twin_part(job: tuple) -> list[dict]:
    deck, run_dir, n, idd_op, files, allow = job
    r = ngspice.run(deck, run_dir, "mc_vdrive_wide", expect_files=files, allow=allow)
    idd = {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["IDD"] and len(f) == 4:
            try:
                idd[int(f[1])] = float(f[2]) * 1e3
            except ValueError:
                raise MCError(f"mc_vdrive_wide: unparsable line {ln!r}") from None
    if sorted(idd) != list(range(n)):
        raise MCError(f"mc_vdrive_wide: {len(idd)} of {n} operating points printed")
    out = []
    for j in range(n):
        w = r.wrdata(f"vw{j}.txt")
        out.append(twin_record(np.real(w.col("frequency")), w.col("v(in)") / w.col("i(vsns)"), idd[j], idd_op))
    return out


def run_vdrive_fits(recs: list[dict], *, corner: str, supply: str, nom: dict, op: dict, tag: str = "vdrive",
                    workers: int = MAX_WORKERS, netlist: Path | None = None, root: Path | None = None, **_) -> None:
    """The second method on a wrapped view (module docstring) at every seed of `recs`, into rec["kick"]:
    one process per worker (run folders under `root`, default RUNS, / tag)."""
    _second_method(recs, render_twin_deck, _twin_part, corner=corner, supply=supply, nom=nom, op=op, tag=tag,
                   workers=workers, netlist=netlist, root=root)


def fine_windows(rec: dict, terms: list[str]) -> list[tuple[float, float, float]]:
    """The dense sweeps of one seed: the suspects (stability.suspect_freqs) of each undecided
    termination, merged (one AC sweep of Z serves both terminations)."""
    freqs = []
    for t in terms:
        second = (rec.get("kick") or {}).get(t, {})
        freqs += S.suspect_freqs(_fit_of(rec["stability"][t]), second.get("ring_Hz"))
        if (rec.get("kick") or {}).get("method") == "vdrive_fit":     # the twin's own suspects
            freqs += S.suspect_freqs(_fit_of(second))
    if not freqs:       # neither method gave a frequency: the fast side of the floating-capacitor mode
        freqs = [rec["stability"]["min_rez_f_Hz"]]
    return S.windows(freqs)


def render_fine_deck(jobs: list[tuple[dict, list]], *, corner: str, supply: str, nom: dict,
                     netlist: Path | None = None, nodeset: str = "") -> tuple[str, list[str]]:
    """tests/cases/mc_fine.spice: per seed `setseed` + `mc_source`, the nominal code, its C1/C2, and
    per window FINE["NPTS"] linear AC points written at SWEEP_DIGITS."""
    ctrl, files = [], []
    for r, wins in jobs:
        ctrl += [f"* ---- seed {r['seed']}", "destroy all", *D.mismatch_lines(r["seed"]),
                 *D.code_lines(c1=r["c1"], c2=r["c2"], trim=nom["trim"], band=nom["band"], netlist=netlist)]
        for j, (f1, f2, _) in enumerate(wins):
            fn = f"fine_s{r['seed']}_w{j}.txt"
            ctrl += [f"ac lin {S.FINE['NPTS']} {_fmt(f1)} {_fmt(f2)}",
                     ngspice.wrdata_lines(fn, ["v(in)"], SWEEP_DIGITS).rstrip("\n"), "destroy all"]
            files.append(fn)
    spec = D.load_spec()
    vals = dict(LIB_SECTION=D.lib_section_of(spec, corner, mismatch=True), IAC=_fmt(IAC_A),
                NPTS=str(S.FINE["NPTS"]), HALF_WIDTH=f"{S.FINE['HALF_WIDTH']:g}",
                HEADER=header(corner, supply, mismatch=True, netlist=netlist, nodeset=nodeset).rstrip("\n"),
                CONTROL="\n".join(ctrl))
    return D.template((D.CASES / "mc_fine.spice").read_text(), vals, "mc_fine.spice"), files


def fine_record(rec: dict, terms: list[str], wins: list, fd: np.ndarray, zd: np.ndarray) -> dict:
    """The finer method's verdict per undecided termination: stability.fine_verdict on the seed's
    wide sweep and the dense windows; {stable (None: no fit), how, rhp_poles, poles near the windows}."""
    tab = ngspice.read_wrdata(rec["sweep"])
    f, z = np.real(tab.col("frequency")), tab.col("v(in)") / IAC_A
    where = ", ".join(f"{c / 1e6:.3g}" for _, _, c in wins)
    how = f"dense AC fit ({len(fd)} points around {where} MHz with the wide sweep)"
    out = {}
    for t in terms:
        F, Fd = (z, zd) if t == "open" else (1.0 / (z + S.RLOAD_OHM), 1.0 / (zd + S.RLOAD_OHM))
        try:
            with np.errstate(divide="ignore", invalid="ignore"):
                v = S.fine_verdict(f, F, fd, Fd)
        except S.StabilityError as e:
            out[t] = dict(stable=None, how=f"dense AC fit: no verdict ({e})", windows_Hz=[list(w) for w in wins])
            continue
        near = [list(q) for q in v.poles if any(a <= q[0] <= b for a, b, _ in wins)]
        worst = max(near, key=lambda q: q[1]) if near else None
        out[t] = dict(stable=bool(v.stable), how=how + (f": least damped pole there {worst[0] / 1e6:.3g} MHz, "
                                                          f"Re p / abs(p) {worst[1]:+.2e}" if worst else ""),
                      rhp_poles=[list(q) for q in v.rhp], poles_in_windows=near, residual=v.residual,
                      windows_Hz=[list(w) for w in wins])
    return out


def _fine_part(job: tuple) -> list[tuple[np.ndarray, np.ndarray]]:
    deck, run_dir, groups, allow = job
    files = [fn for g in groups for fn in g]
    r = ngspice.run(deck, run_dir, "mc_fine", expect_files=files, allow=allow)
    out = []
    for g in groups:
        tabs = [r.wrdata(fn) for fn in g]
        out.append((np.concatenate([np.real(t.col("frequency")) for t in tabs]),
                    np.concatenate([t.col("v(in)") / IAC_A for t in tabs])))
    return out


def run_fine(recs: list[dict], *, corner: str, supply: str, nom: dict, op: dict, tag: str = "fine",
             workers: int = MAX_WORKERS, netlist: Path | None = None, root: Path | None = None, **_) -> None:
    """The finer method at every seed with an undecided termination, into rec["fine"]; then every
    seed's verdict again (seed_verdict)."""
    todo = [(r, undecided_terms(r)) for r in recs]
    todo = [(r, ts, fine_windows(r, ts)) for r, ts in todo if ts]
    if todo:
        parts = [todo[i::max(1, workers)] for i in range(max(1, min(workers, len(todo))))]
        jobs = []
        for i, part in enumerate(parts):
            deck, files = render_fine_deck([(r, w) for r, _, w in part], corner=corner, supply=supply, nom=nom,
                                           netlist=netlist, nodeset=op["nodeset"])
            groups = [[f"fine_s{r['seed']}_w{j}.txt" for j in range(len(w))] for r, _, w in part]
            jobs.append((deck, (root or RUNS) / tag / f"w{i}", groups, allow_of(netlist)))
        if len(jobs) == 1:
            res = [_fine_part(jobs[0])]
        else:
            with ProcessPoolExecutor(max_workers=len(jobs)) as ex:
                res = list(ex.map(_fine_part, jobs))
        for part, got in zip(parts, res):
            for (r, ts, w), (fd, zd) in zip(part, got):
                r["fine"] = fine_record(r, ts, w, fd, zd)
    for r in recs:
        if "kick" in r:
            seed_verdict(r)


def write_json_atomic(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(json.dumps(data, indent=1, default=float) + "\n")
    os.replace(tmp, path)


def merge_figures(corner: str, supply: str, figs: dict, path: Path = FIGURES_JSON, view: str = VIEW) -> None:
    """Set figures[view][corner][supply][key] for each figure; every other key of the file is kept."""
    data = json.loads(path.read_text()) if path.is_file() else {}
    data.setdefault(view, {}).setdefault(corner, {}).setdefault(supply, {}).update(figs)
    write_json_atomic(path, data)


def _v(x: bool | None) -> str:
    return "-" if x is None else ("ok" if x else "RHP")


def _k(x: bool | None) -> str:
    return "-" if x is None else ("ok" if x else "GROWS")


def seed_line(r: dict, crit: dict) -> str:
    """One seed of the printed table: the point, per termination fit / kick -> settled, the status."""
    head = (f"{r['seed']:>8d} {r['c1'] * 1e12:7.3f} {r['c2'] * 1e15:7.1f} {r['leq_nH']:7.2f} {r['rloss_ohm']:7.2f}")
    st = seed_status(r, crit)
    if "verdict" not in r:
        why = "not solved" if seed_solved(r, {k: v for k, v in crit.items() if k != "codes"}) is False \
            else "outside the code range"
        return f"{head}  {why:<40s} {st.upper():9s} min Re Z {r['stability']['min_rez_ohm']:.0f} ohm"
    v = r["verdict"]
    second = _v if (r.get("kick") or {}).get("method") == "vdrive_fit" else _k
    cells = " ".join(f"{_v(v[t]['fit'])}/{second(v[t]['kick'])}->{_v(v[t]['settled']) if v[t]['settled'] is not None else '?'}"
                     for t in TERMS)
    how = "; ".join(f"{t}: {v[t]['how']}" for t in TERMS if v[t]["how"] != "fit and kick agree")
    return (f"{head}  {cells:<40s} {st.upper() if st != 'pass' else 'pass':9s} min Re Z "
            f"{r['stability']['min_rez_ohm']:.0f} ohm at {r['stability']['min_rez_f_Hz'] / 1e6:.1f} MHz"
            + (f"  [{how}]" if how else ""))


EXTRA_ROW_ID = "mc_extra_seeds"
COUNTS = ("pass", "undecided", "fail")


def extra_draw(spec: dict) -> dict:
    """{first, seeds} of the reported row mc_extra_seeds (its `draw`), checked against its counts
    (pass / undecided / fail) and natural_max (= seeds)."""
    r = row(spec, EXTRA_ROW_ID)
    try:
        d = dict(first=int(r["draw"]["first"]), seeds=int(r["draw"]["seeds"]))
    except (KeyError, TypeError, ValueError) as e:
        raise MCError(f"{EXTRA_ROW_ID}: no draw {{first, seeds}} ({type(e).__name__}: {e})") from e
    if tuple(r.get("counts") or ()) != COUNTS or r.get("natural_max") != d["seeds"] or d["first"] < 1 or d["seeds"] < 1:
        raise MCError(f"{EXTRA_ROW_ID}: counts {r.get('counts')} / natural_max {r.get('natural_max')} do not match "
                      f"the draw {d} (counts {list(COUNTS)}, natural_max = seeds)")
    return d


def flow_inputs(view: str = VIEW) -> tuple[Path, Path]:
    """(netlist, maps.json) of the flow's run on `view`: the schematic's, or for another view V
    build/gyrator_core/gyrator_core.V.spice and maps_V.json (make schpar / schpar-maps)."""
    if view == VIEW:
        return D.NETLIST, MAPS_JSON
    return OUT / f"{D.CELL}.{view}.spice", OUT / f"maps_{view}.json"


def runs_of(view: str = VIEW) -> Path:
    """The flow's run folder of `view`: build/gyrator_core/mc (the schematic's) or mc_<view>."""
    return OUT / ("mc" if view == VIEW else f"mc_{view}")


def output_path(first: int, n: int, crit: dict, extra: dict | None = None, *, dev: bool,
                out: bool = False, view: str = VIEW) -> tuple[str | None, Path]:
    """(kind, json path) of a run of seeds first..first + n - 1.  kind "binding": the spec's seeds
    (seed_base, the criterion's count): mc.json (mc_dev.json under RUNS for dev inputs), its count
    into figures.json; "extra": the reported row's draw (`extra`, {first, seeds}): mc_extra.json
    (mc_extra_dev.json), its counts into figures.json; None: any other, mc_<n>.json (seed_base..:
    make yield) or mc_<first>-<last>.json, never figures.json; with --out (out) every json is under RUNS.
    Another view than the schematic: the same names with `_<view>` (mc_sch_par.json)."""
    sfx = "" if view == VIEW else f"_{view}"
    if n == crit["seeds"] and first == crit["seed_base"]:
        return "binding", (RUNS / "mc_dev.json" if dev else OUT / f"mc{sfx}.json")
    if extra is not None and (first, n) == (extra["first"], extra["seeds"]):
        return "extra", (RUNS / "mc_extra_dev.json" if dev else OUT / f"mc_extra{sfx}.json")
    name = f"mc_{n}" if first == crit["seed_base"] else f"mc_{first}-{first + n - 1}"
    return None, (RUNS / f"{name}_dev.json" if out else OUT / f"{name}{sfx}{'_dev' if dev else ''}.json")


def main(argv=None) -> int:
    global RUNS
    runs = RUNS
    try:
        return _main(argv)
    finally:
        RUNS = runs           # --out moves the run folders for this call only


def _main(argv=None) -> int:
    global RUNS
    spec = load_spec()
    crit = criterion(spec)
    extra = extra_draw(spec)
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=crit["seeds"], help="number of seeds (make yield: more)")
    ap.add_argument("--first", type=int, default=crit["seed_base"],
                    help=f"first seed (default the spec's seed_base, {crit['seed_base']}); another one writes "
                         "mc_<first>-<last>.json and leaves figures.json alone")
    ap.add_argument("--extra", action="store_true",
                    help=f"the draw of the reported row {EXTRA_ROW_ID} (seeds {extra['first']}.."
                         f"{extra['first'] + extra['seeds'] - 1}): its counts go to figures.json")
    ap.add_argument("--out", help=f"folder of the run folders and of the json outputs (default {RUNS}); "
                                  "another one writes dev outputs only")
    ap.add_argument("--workers", type=int, default=MAX_WORKERS)
    ap.add_argument("--netlist", help=f"DUT netlist (default the view's: {D.NETLIST} for the schematic); another "
                                      "one writes dev outputs under the run folder unless --figures")
    ap.add_argument("--maps", help=f"maps.json with the nominal code (default the view's: {MAPS_JSON} for the "
                                   "schematic)")
    ap.add_argument("--view", default=VIEW, help=f"figures.json view the counts go under (one of {MP.VIEWS})")
    ap.add_argument("--figures", help="figures.json to update (default: the flow's for the committed netlist and "
                                      "maps, figures_dev.json under the run root for others)")
    a = ap.parse_args(argv)
    if a.extra:
        if "--first" in (argv if argv is not None else sys.argv[1:]) or "--seeds" in (argv if argv is not None else sys.argv[1:]):
            raise SystemExit("--extra is the reported row's draw: no --first / --seeds with it")
        a.first, a.seeds = extra["first"], extra["seeds"]
    if a.seeds < 1:
        raise SystemExit("--seeds must be >= 1")
    if a.first < 1:
        raise SystemExit("--first must be >= 1")
    if a.view not in MP.VIEWS:
        raise SystemExit(f"--view {a.view}: one of {MP.VIEWS}")
    flow_netlist, flow_maps = flow_inputs(a.view)
    netlist = Path(a.netlist).resolve() if a.netlist else (None if a.view == VIEW else flow_netlist.resolve())
    maps_path = Path(a.maps).resolve() if a.maps else flow_maps
    # other inputs than the view's flow inputs: development outputs, never the flow's files
    dev = (netlist is not None and netlist != flow_netlist.resolve()) or maps_path != flow_maps.resolve()
    RUNS = runs_of(a.view)
    if a.out:
        RUNS = Path(a.out).resolve()
        dev = dev or RUNS != runs_of(a.view).resolve()
    if netlist is not None and not netlist.is_file():
        raise SystemExit(f"--netlist {netlist}: no such file")
    twin = wrapped(netlist)
    workers = max(1, min(a.workers, MAX_WORKERS, len(os.sched_getaffinity(0))))
    corner, supply = condition(spec)
    lib_mm = D.lib_section_of(spec, corner, mismatch=True)
    lib_nom = D.lib_section_of(spec, corner)
    f0 = B.f0_hz(spec)
    nom = nominal_point(corner, supply, crit["leq_target_nH"], maps_path)
    # a seed counts only at a C1 / C2 the banks can make: the ranges the maps searched
    crit = dict(crit, codes=code_ranges(maps_path))
    seeds = list(range(a.first, a.first + a.seeds))
    print(f"Monte Carlo: {len(seeds)} seeds ({seeds[0]}..{seeds[-1]}), {lib_mm} at {supply} V, "
          f"nominal code band {nom['band']} trim {nom['trim'] * 1e6:+.1f} uA, C1 {nom['c1'] * 1e12:.3f} pF, "
          f"C2 {nom['c2'] * 1e15:.0f} fF ({maps_path}); netlist {netlist or D.NETLIST}; view {a.view}; "
          f"{workers} worker(s)", flush=True)
    print(f"second stability method: {VDRIVE_TWIN if twin else KICK_METHOD}", flush=True)
    # the maps' operating-point seed at the nominal code (op_seed): `.nodeset` of every deck below
    try:
        op = op_seed(corner, supply, nom, netlist=netlist, root=RUNS / "op")
    except ngspice.NgspiceError as e:
        raise MCError(f"no operating point at the nominal code to seed the Monte Carlo: {e}") from e
    print(f"operating-point seed at the nominal code: {len(op['nodes'])} nodes, Idd {op['idd_mA']:.3f} mA", flush=True)
    kw = dict(corner=corner, supply=supply, nom=nom, f0=f0, netlist=netlist, op=op)
    t0 = time.monotonic()
    recs = run_seeds(seeds, crit=crit, tag=f"seeds{len(seeds)}", workers=workers, **kw)
    wall = time.monotonic() - t0
    for r in recs:
        r["solved"] = seed_solved(r, crit)
    solved = [r for r in recs if r["solved"]]
    # the second method at every solved seed, then the finer method where the two part
    t1 = time.monotonic()
    if twin:
        run_vdrive_fits(solved, tag=f"vdrive{len(seeds)}", workers=workers, **kw)
    else:
        run_kicks(solved, tag=f"kick{len(seeds)}", workers=workers, **kw)
    t_kick = time.monotonic() - t1
    t1 = time.monotonic()
    run_fine(solved, tag=f"fine{len(seeds)}", workers=workers, **kw)
    t_fine = time.monotonic() - t1
    for r in recs:
        r["status"] = seed_status(r, crit)
        r["pass"] = r["status"] == "pass"
    counts = counts_of(recs, crit)
    npass = counts["pass"]
    nsolved = len(solved)
    # independent checks
    t1 = time.monotonic()
    chosen = check_seeds(recs)
    other = resimulate(chosen, **kw)
    resim = []
    for r, o in zip(chosen, other):
        ok, dev_ = resim_agrees(r, o)
        resim.append(dict(seed=r["seed"], loop=dict(leq_nH=r["leq_nH"], rloss_ohm=r["rloss_ohm"]),
                          fresh_vdrive=dict(leq_nH=o["leq_nH"], rloss_ohm=o["rloss_ohm"]), agree=ok, **dev_))
    sp_ok, sp = spread_ok(recs)
    nomrecs = run_seeds([seeds[0], seeds[0] + 1], crit=crit, tag="nomismatch", mismatch=False, workers=1,
                        sweeps=False, **kw)
    land_ok, land = lands_on_nominal(nomrecs, nom)
    t_check = time.monotonic() - t1
    checks_ok = all(x["agree"] for x in resim) and sp_ok and land_ok
    kind, json_path = output_path(a.first, a.seeds, crit, extra, dev=dev, out=bool(a.out), view=a.view)
    undecided_then = [r["seed"] for r in solved if r.get("fine")]
    out = dict(view=a.view, corner=corner, supply=supply, lib=lib_mm, netlist=str(netlist or D.NETLIST),
               maps=str(maps_path), criterion=crit, draw=kind, nominal=nom,
               op_seed={k: v for k, v in op.items() if k != "nodeset"},
               second_method=VDRIVE_TWIN if twin else KICK_METHOD,
               newton_iters=NEWTON_ITERS, sweep_digits=SWEEP_DIGITS, fine=dict(S.FINE), seeds=recs,
               pass_seeds=npass, undecided_seeds=counts["undecided"], fail_seeds=counts["fail"],
               solved_seeds=nsolved, n_seeds=len(seeds), counts=counts,
               settled_by_finer_method=undecided_then,
               wall_s=wall, s_per_seed=wall / len(seeds), workers=workers, kick_wall_s=t_kick, fine_wall_s=t_fine,
               check_wall_s=t_check,
               checks=dict(resim=resim, spread=dict(ok=sp_ok, **sp),
                           no_mismatch=dict(ok=land_ok, lib=lib_nom,
                                            points=[{k: r[k] for k in ("seed", "c1", "c2", "leq_nH", "rloss_ohm")}
                                                    for r in nomrecs], **land)),
               checks_ok=checks_ok)
    write_json_atomic(json_path, out)
    print(f"{'seed':>8} {'C1 pF':>7} {'C2 fF':>7} {'Leq nH':>7} {'Rloss':>7}  "
          f"{'open / 50 ohm: fit/' + ('vdrive fit' if twin else 'kick') + '->settled':<40s} {'status':9s} "
          "(nominal code Leq, Rloss; how, where undecided)")
    for r in recs:
        print(seed_line(r, crit) + f"  ({r['nominal_code']['leq_nH']:.2f} nH, {r['nominal_code']['rloss_ohm']:+.2f} ohm)")
    print(f"solved (Leq, Rloss): {nsolved}; pass (settled stable open and into {S.RLOAD_OHM:g} ohm): {npass}, "
          f"undecided: {counts['undecided']}, fail: {counts['fail']} of {len(seeds)} seeds")
    print(f"fit and {'vdrive fit' if twin else 'kick'} parted at {len(undecided_then)} seed(s) {undecided_then}: "
          f"finer method (dense AC fit) {t_fine:.1f} s; {'vdrive fits' if twin else 'kicks'} {t_kick:.1f} s")
    print(f"pass: {npass} of {len(seeds)} seeds; wall {wall:.1f} s (seeds) + {t_kick:.1f} s (kicks) + {t_fine:.1f} s "
          f"(finer) + {t_check:.1f} s (checks) on {workers} worker(s)")
    for x in resim:
        print(f"re-simulated seed {x['seed']} (.option seed, voltage drive): Leq {x['fresh_vdrive']['leq_nH']:.4f} "
              f"vs {x['loop']['leq_nH']:.4f} nH, Rloss {x['fresh_vdrive']['rloss_ohm']:.4f} vs "
              f"{x['loop']['rloss_ohm']:.4f} ohm: {'agree' if x['agree'] else 'DISAGREE'}")
    print(f"spread at the nominal code: Rloss std {sp['rloss_std_ohm']:.2f} ohm, Leq std {sp['leq_std_nH']:.2f} nH, "
          f"{sp['distinct']} distinct of {sp['n']}: {'ok' if sp_ok else 'FAIL'}")
    print(f"no mismatch ({lib_nom}): C1 {land['c1_rel_dev'] * 100:.3f} %, C2 {land['c2_rel_dev'] * 100:.3f} % from "
          f"the map, seeds identical {land['seeds_identical']}: {'ok' if land_ok else 'FAIL'}")
    if not checks_ok:
        print("mc: an independent check failed; figures.json not written", file=sys.stderr)
        return 1
    if kind is not None:
        fig_path = Path(a.figures) if a.figures else (RUNS / "figures_dev.json" if dev else FIGURES_JSON)
        figs = ({"mc_pass_seeds": npass} if kind == "binding"
                else {f"{EXTRA_ROW_ID}_{c}": counts[c] for c in COUNTS})
        merge_figures(corner, supply, figs, path=fig_path, view=a.view)
        print(f"{fig_path}: {a.view}/{corner}/{supply}: " + ", ".join(f"{k} = {v}" for k, v in figs.items())
              + f"; details {json_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
