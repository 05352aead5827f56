"""Mismatch Monte Carlo of gyrator_core (issue 6, deliverable 6; spec row mc_yield).

    PYTHONPATH=. taskset -c 0-1 .venv/bin/python sim/gyrator_core/mc.py [--seeds N] [--first K] [--workers 2]
        [--netlist PATH] [--maps PATH] [--out DIR]

Seeds 1..N (N = the spec's criterion.seeds, 40, unless --seeds), the mismatch section
spec conditions.mismatch_lib[corner] (tt_mm) at the row's supply (1.62 V), 27 C, the schematic
netlist (dut.py renders the header).  The code (trim, band) stays at its NOMINAL value, the one of
the 60 nH / Rloss 0 point of build/gyrator_core/maps.json (no per-die trim); C1 and C2 are
continuous and solved per seed ("best code pair per seed").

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
evaluated (merit max(|Leq - 60| / 5 %, |Rloss| / 2 ohm)) and a 10 kHz-10 GHz sweep for the AAA pole
fit of sim/gyrator_core/stability.py (open port and into 50 ohm; a pole counts when the fits on
the even and on the odd samples find it again, consistent_poles).  A seed passes when
|Rloss| <= 2 ohm, |Leq - 60| <= 5 % of 60 (the spec row's criterion, read, never retyped) and
both pole fits find no right-half-plane pole -- except that a fit verdict resting only on poles at
or above SUSPECT_F_HZ, each fast enough for the kick to see (kick_sees), is put to the kick (maps'
kick bench, fresh process, `.option seed`), whose verdict then stands (recorded as fit_overridden).  At most 2 workers; each does its own fits.

Independent checks (the gated ones must pass, else exit 1 and figures.json is not written):
  * re-simulation: N_CHECK_SEEDS seeds (the first, the first passing, the one whose C2 moved most)
    in fresh processes seeded by `.option seed=N` (no setseed / mc_source) and read by a
    voltage-driven bench (tests/cases/mc_vdrive.spice) at the found C1/C2: Leq within
    benches.LEQ_REL_TOL, Rloss within benches.RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL |Rloss|;
  * (reported, not a gate) stability by the second method at the same seeds: the maps' kick bench
    (port open and into 50 ohm, `.option seed=N`) against the pole fit, wherever the kick can see
    the pole (kick_sees); the two part at marginal points;
  * the seeds differ: the spread (std) over seeds of Rloss at the nominal code >= SPREAD_MIN_OHM and
    no two seeds give the same (Leq, Rloss) there;
  * without mismatch (conditions.model_lib, two seeds) the loop lands on the map's point: C1, C2
    within LAND_REL_TOL of the map's, and the two seeds identical.

Writes build/gyrator_core/mc.json (per seed: seed, C1, C2, Leq, Rloss, stable, pass, the nominal-code
Leq/Rloss, the Newton trace, the pole-fit verdicts; the checks; wall time and s/seed) and, for the
spec's seed count, figures.json "schematic"/<corner>/<supply>/mc_pass_seeds (merged, atomic).
--seeds N (make yield) writes build/gyrator_core/mc_<N>.json and leaves figures.json alone; --first K
runs seeds K..K+N-1 (the same code, each seed's result independent of the others: a seed is its
`setseed`) into mc_<K>-<K+N-1>.json, figures.json left alone (tests/test_mc.py runs 40..41 of it).
Another --netlist / --maps than the committed one writes under build/gyrator_core/mc/ (mc_dev.json,
figures_dev.json).  Run folders: build/gyrator_core/mc/<step>/, or --out DIR (then every output is
a dev output under DIR).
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
# the kick (maps.KICK: a run of TSTOP, thirds compared, linear trend removed) sees a right-half-plane
# pole only when it grows by e or more over a third of the run: Re p * TSTOP / 3 >= KICK_SEES_EFOLDS
KICK_SEES_EFOLDS = 1.0
# a right-half-plane pole of the AAA fit at or above this (near the SRF, ~1 GHz) is confirmed by the
# kick before it fails a seed: measured on this core, every such pole the kick was asked about was
# spurious (the 1 fC response decayed to nothing where a real pole of that growth would blow up in ns)
SUSPECT_F_HZ = 100e6
# a right-half-plane pole of the fit on every sample counts only when the fits on the even and on the
# odd samples find it again within this relative |p| (consistent_poles): measured on this core, the
# full fit alone put poles with Re p / |p| ~ 0.7-0.99 at 0.1-5 MHz and 0.2-3 GHz into seeds whose
# min Re Z had not moved by 0.1 ohm between two runs; the cross-validated poles were the 23-27 MHz
# mode into 50 ohm wherever min Re Z < -50 ohm
POLE_MATCH_REL = 0.05


class MCError(RuntimeError):
    """The Monte Carlo could not give a verdict (fail closed)."""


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
                ngspice.wrdata_lines(sweep_file, ["v(in)"]).rstrip("\n"), "destroy all"]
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


def consistent_poles(full: list, halves: list[list], tol: float = POLE_MATCH_REL) -> list:
    """The right-half-plane poles of the fit on every sample that the fits on each half of the
    samples find again (|p| within tol): a pole of the circuit does not depend on which samples are
    fitted, a spurious pole pair of the rational fit (a Froissart doublet) does."""
    return [p for p in full if all(any(abs(q[0] / p[0] - 1) <= tol for q in h) for h in halves)]


def stability_of(f: np.ndarray, z: np.ndarray) -> dict:
    """Pole fit (stability.fit_verdict) of the open port and into RLOAD_OHM, on every sample and on
    the even / odd samples; a right-half-plane pole counts when all three fits find it
    (consistent_poles).  A fit that does not converge on every sample gives stable=False with the
    reason (fail closed); one that does not on a half keeps the full fit's poles."""
    out = {}
    for term, F in (("open", z), ("50ohm", 1.0 / (z + S.RLOAD_OHM))):
        try:
            with np.errstate(divide="ignore", invalid="ignore"):   # AAA's own support-point columns
                v = S.fit_verdict(f, F)
                halves = []
                for sl in (slice(0, None, 2), slice(1, None, 2)):
                    try:
                        halves.append(S.fit_verdict(f[sl], F[sl]).rhp)
                    except S.StabilityError:
                        halves = None
                        break
            raw = [list(map(float, p)) for p in v.rhp]
            rhp = raw if halves is None else consistent_poles(raw, halves)
            out[term] = dict(stable=not rhp, rhp_poles=rhp, rhp_poles_full_fit=raw, n_poles=v.n_poles,
                             residual=v.residual, halves_fitted=halves is not None)
        except S.StabilityError as e:
            out[term] = dict(stable=False, error=str(e))
    out["stable"] = all(out[t]["stable"] for t in ("open", "50ohm"))
    # reported beside the fits (not a verdict): the most negative Re Z below the trusted band's top
    band = f <= f[-1] / S.EDGE
    k = int(np.argmin(np.real(z[band])))
    out["min_rez_ohm"], out["min_rez_f_Hz"] = float(np.real(z[band][k])), float(f[band][k])
    return out


def seed_solved(rec: dict, crit: dict) -> bool:
    """The spec's criterion on the verified point (limits inclusive)."""
    leq_ok = abs(rec["leq_nH"] - crit["leq_target_nH"]) <= crit["leq_tol_pct"] / 100 * crit["leq_target_nH"]
    r_ok = abs(rec["rloss_ohm"]) <= crit["rloss_abs_max_ohm"]
    return bool(leq_ok and r_ok)


def seed_passes(rec: dict, crit: dict) -> bool:
    """The spec's criterion and a stable port (both pole fits: open and into 50 ohm)."""
    return seed_solved(rec, crit) and rec.get("stable") is True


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
    deck, run_dir, part, f0, sweeps = job
    files = [f"z_seed{s}.txt" for s in part] if sweeps else []
    res = ngspice.run(deck, run_dir, "mc_seeds", expect_files=files, allow=MP.ALLOW)
    parsed = parse_seeds(res.stdout, part, f0)
    recs = []
    for s in part:
        rec = parsed[s]
        if sweeps:
            tab = res.wrdata(f"z_seed{s}.txt")
            rec["stability"] = stability_of(np.real(tab.col("frequency")), tab.col("v(in)") / IAC_A)
            rec["stable"] = rec["stability"]["stable"]
        recs.append(rec)
    return recs


def run_seeds(seeds: list[int], *, corner: str, supply: str, nom: dict, f0: float, crit: dict, tag: str,
              mismatch: bool = True, workers: int = MAX_WORKERS, sweeps: bool = True,
              netlist: Path | None = None, op: dict | None = None) -> list[dict]:
    """The seeds split over `workers` processes, each one ngspice run (one kit load) + its fits;
    `op`: the operating-point seed (op_seed) whose `.nodeset` lines go into the deck."""
    nodeset = op["nodeset"] if op else ""
    parts = chunks(seeds, workers)
    jobs = [(render_seeds_deck(part, corner=corner, supply=supply, nom=nom, f0=f0, crit=crit,
                               mismatch=mismatch, sweeps=sweeps, netlist=netlist, nodeset=nodeset),
             RUNS / tag / f"w{i}", part, f0, sweeps) for i, part in enumerate(parts)]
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
    res = ngspice.run_many(jobs, workers=min(MAX_WORKERS, len(jobs)), allow=MP.ALLOW)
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


def kick_check(recs: list[dict], *, corner: str, supply: str, nom: dict, f0: float,
               netlist: Path | None = None, op: dict | None = None) -> list[dict]:
    """The second stability method at the chosen seeds: the maps' kick bench (tests/cases/map_kick.spice,
    port open and into 50 ohm) in a fresh process seeded by `.option seed`, at the found C1/C2.
    Per termination `agree` is the kick's verdict against the pole fit's, None where the kick could
    not see any of the fit's RHP poles (kick_sees).  With `op` (op_seed) the kick deck is the
    mismatch header, `.option seed` and op's `.nodeset` lines, and its operating point is state-checked
    against op's supply current (maps.Condition.check_state); without, maps' own seeding."""
    spec = D.load_spec()
    nl = netlist or D.NETLIST
    codes, _ = MP.codes_of(D.load(nl))

    def one(r):
        cond = MP.Condition(corner, supply, spec=spec, netlist=nl, codes=codes)
        cond.header = (D.mismatch_header(corner, supply, netlist=nl, spec=spec).rstrip("\n")
                       + f"\n.option seed={r['seed']}\n" + (op["nodeset"] if op else ""))
        if op:
            # the MC's own seed: no fresh maps op (whose header would be the nominal models')
            cond.op, cond.prepared = dict(nodes=op["nodes"], idd_mA=op["idd_mA"]), True
        cond.root = RUNS / "kick" / f"seed{r['seed']}"
        return cond.step_kick([(0.0, "mc", nom["band"], nom["trim"], r["c1"], r["c2"])])[0]

    with ThreadPoolExecutor(max_workers=min(MAX_WORKERS, len(recs))) as ex:
        kicks = list(ex.map(one, recs))
    out = []
    for r, k in zip(recs, kicks):
        row = dict(seed=r["seed"])
        for term, kk in (("open", "kick_open"), ("50ohm", "kick_50")):
            fitv = r["stability"][term]
            fit_stable = fitv["stable"] and "fit_overridden" not in fitv      # the fit's own verdict
            ks = k.get(kk)
            visible = "error" not in fitv and (fit_stable or any(kick_sees(f, x) for f, x in fitv["rhp_poles"]))
            row[term] = dict(fit_stable=fit_stable, kick_stable=ks, kick_growth=k.get(f"{kk}_growth"),
                             agree=(ks == fit_stable) if (visible and ks is not None) else None,
                             kick_error=k.get(f"{kk}_error"))
        out.append(row)
    return out


def kick_sees(f_hz: float, re_rel: float, tstop: float | None = None) -> bool:
    """A right-half-plane pole at |p| = 2 pi f_hz, Re p = re_rel |p| grows by KICK_SEES_EFOLDS or more
    over a third of the kick's run (maps.KICK TSTOP)."""
    tstop = MP.KICK["TSTOP"] if tstop is None else tstop
    return 2 * math.pi * f_hz * re_rel * tstop / 3 >= KICK_SEES_EFOLDS


def suspect_terms(rec: dict) -> list[str]:
    """Terminations whose fit verdict is unstable on poles >= SUSPECT_F_HZ only, each of which the
    kick would see (kick_sees); [] when any unstable termination has another pole (a verdict the
    kick is not asked about)."""
    out = []
    for t in ("open", "50ohm"):
        v = rec["stability"][t]
        if v["stable"]:
            continue
        if "error" in v or not v["rhp_poles"] or any(f < SUSPECT_F_HZ or not kick_sees(f, x)
                                                      for f, x in v["rhp_poles"]):
            return []
        out.append(t)
    return out


def confirm_by_kick(recs: list[dict], **kw) -> None:
    """Kick the suspect seeds (kick_check); a suspect termination whose kick decays (stability.py's
    kick verdict: stable) is stable, recorded as overridden; the seed's `stable` is recomputed."""
    for r, k in zip(recs, kick_check(recs, **kw)):
        for t in suspect_terms(r):
            v = r["stability"][t]
            v["kick_stable"], v["kick_growth"] = k[t]["kick_stable"], k[t]["kick_growth"]
            if k[t]["kick_stable"] is True:
                v["stable"] = True
                v["fit_overridden"] = (f"fit RHP pole(s) at {', '.join(f'{f / 1e6:.0f}' for f, _ in v['rhp_poles'])} MHz "
                                       "not confirmed: the kick response decays")
        r["stable"] = r["stability"]["stable"] = all(r["stability"][t]["stable"] for t in ("open", "50ohm"))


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


def _rhp(rec: dict, term: str) -> str:
    v = rec["stability"][term]
    if "error" in v:
        return "no fit"
    poles = "RHP " + ",".join(f"{f / 1e6:.1f}MHz" for f, _ in v["rhp_poles"])
    if "fit_overridden" in v:
        return f"ok by the kick (fit {poles})"
    return "ok" if v["stable"] else poles


def output_path(first: int, n: int, crit: dict, *, dev: bool, out: bool = False) -> tuple[bool, Path]:
    """(default, json path) of a run of seeds first..first + n - 1: the spec's seeds (seed_base, the
    criterion's count) are the default run (mc.json, or mc_dev.json under RUNS for dev inputs), whose
    count goes to figures.json; any other is mc_<n>.json (seed_base..: make yield) or
    mc_<first>-<last>.json, never figures.json; with --out (out) every json is under RUNS."""
    default = n == crit["seeds"] and first == crit["seed_base"]
    if default:
        return True, (RUNS / "mc_dev.json" if dev else MC_JSON)
    name = f"mc_{n}" if first == crit["seed_base"] else f"mc_{first}-{first + n - 1}"
    return False, (RUNS / f"{name}_dev.json" if out else OUT / f"{name}{'_dev' if dev else ''}.json")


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
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=crit["seeds"], help="number of seeds (make yield: more)")
    ap.add_argument("--first", type=int, default=crit["seed_base"],
                    help=f"first seed (default the spec's seed_base, {crit['seed_base']}); another one writes "
                         "mc_<first>-<last>.json and leaves figures.json alone")
    ap.add_argument("--out", help=f"folder of the run folders and of the json outputs (default {RUNS}); "
                                  "another one writes dev outputs only")
    ap.add_argument("--workers", type=int, default=MAX_WORKERS)
    ap.add_argument("--netlist", help=f"DUT netlist (default {D.NETLIST}); another one writes dev outputs "
                                      "under build/gyrator_core/mc/")
    ap.add_argument("--maps", help=f"maps.json with the nominal code (default {MAPS_JSON})")
    a = ap.parse_args(argv)
    if a.seeds < 1:
        raise SystemExit("--seeds must be >= 1")
    if a.first < 1:
        raise SystemExit("--first must be >= 1")
    netlist = Path(a.netlist).resolve() if a.netlist else None
    maps_path = Path(a.maps).resolve() if a.maps else MAPS_JSON
    # another netlist or another maps file than the flow's: development outputs, never the flow's files
    dev = (netlist is not None and netlist != D.NETLIST.resolve()) or maps_path != MAPS_JSON.resolve()
    if a.out:
        RUNS = Path(a.out).resolve()
        dev = dev or RUNS != (OUT / "mc").resolve()
    workers = max(1, min(a.workers, MAX_WORKERS, len(os.sched_getaffinity(0))))
    corner, supply = condition(spec)
    lib_mm = D.lib_section_of(spec, corner, mismatch=True)
    lib_nom = D.lib_section_of(spec, corner)
    f0 = B.f0_hz(spec)
    nom = nominal_point(corner, supply, crit["leq_target_nH"], maps_path)
    seeds = list(range(a.first, a.first + a.seeds))
    print(f"Monte Carlo: {len(seeds)} seeds ({seeds[0]}..{seeds[-1]}), {lib_mm} at {supply} V, "
          f"nominal code band {nom['band']} trim {nom['trim'] * 1e6:+.1f} uA, C1 {nom['c1'] * 1e12:.3f} pF, "
          f"C2 {nom['c2'] * 1e15:.0f} fF ({maps_path}); netlist {netlist or D.NETLIST}; {workers} worker(s)",
          flush=True)
    # the maps' operating-point seed at the nominal code (op_seed): `.nodeset` of every deck below
    try:
        op = op_seed(corner, supply, nom, netlist=netlist)
    except ngspice.NgspiceError as e:
        raise MCError(f"no operating point at the nominal code to seed the Monte Carlo: {e}") from e
    print(f"operating-point seed at the nominal code: {len(op['nodes'])} nodes, Idd {op['idd_mA']:.3f} mA", flush=True)
    kw = dict(corner=corner, supply=supply, nom=nom, f0=f0, netlist=netlist, op=op)
    t0 = time.monotonic()
    recs = run_seeds(seeds, crit=crit, tag=f"seeds{len(seeds)}", workers=workers, **kw)
    wall = time.monotonic() - t0
    for r in recs:
        r["solved"] = seed_solved(r, crit)
    # fit verdicts that rest only on poles >= SUSPECT_F_HZ: the kick decides (confirm_by_kick)
    suspects = [r for r in recs if r["solved"] and not r["stable"] and suspect_terms(r)]
    t_kick = time.monotonic()
    if suspects:
        confirm_by_kick(suspects, **kw)
    t_kick = time.monotonic() - t_kick
    for r in recs:
        r["pass"] = seed_passes(r, crit)
    npass = sum(r["pass"] for r in recs)
    nsolved = sum(r["solved"] for r in recs)
    # independent checks
    t1 = time.monotonic()
    chosen = check_seeds(recs)
    other = resimulate(chosen, **kw)
    resim = []
    for r, o in zip(chosen, other):
        ok, dev_ = resim_agrees(r, o)
        resim.append(dict(seed=r["seed"], loop=dict(leq_nH=r["leq_nH"], rloss_ohm=r["rloss_ohm"]),
                          fresh_vdrive=dict(leq_nH=o["leq_nH"], rloss_ohm=o["rloss_ohm"]), agree=ok, **dev_))
    kicks = kick_check(chosen, **kw)
    # reported beside the verdicts, not a gate: the two methods part at marginal points (a slowly
    # decaying mode the kick reads "not decaying"; a slowly growing one it has no time to see)
    kick_agree = sum(x[t]["agree"] is True for x in kicks for t in ("open", "50ohm"))
    kick_disagree = sum(x[t]["agree"] is False for x in kicks for t in ("open", "50ohm"))
    sp_ok, sp = spread_ok(recs)
    nomrecs = run_seeds([seeds[0], seeds[0] + 1], crit=crit, tag="nomismatch", mismatch=False, workers=1,
                        sweeps=False, **kw)
    land_ok, land = lands_on_nominal(nomrecs, nom)
    t_check = time.monotonic() - t1
    checks_ok = all(x["agree"] for x in resim) and sp_ok and land_ok
    out = dict(view=VIEW, corner=corner, supply=supply, lib=lib_mm, netlist=str(netlist or D.NETLIST),
               maps=str(maps_path), criterion=crit, nominal=nom, op_seed={k: v for k, v in op.items() if k != "nodeset"},
               newton_iters=NEWTON_ITERS, seeds=recs, pass_seeds=npass, solved_seeds=nsolved, n_seeds=len(seeds),
               wall_s=wall, s_per_seed=wall / len(seeds), workers=workers, check_wall_s=t_check,
               suspect_kick=dict(seeds=[r["seed"] for r in suspects], wall_s=t_kick,
                                 overridden=[r["seed"] for r in suspects if r["stable"]]),
               checks=dict(resim=resim, kick=dict(agree=kick_agree, disagree=kick_disagree, gate=False, seeds=kicks), spread=dict(ok=sp_ok, **sp),
                           no_mismatch=dict(ok=land_ok, lib=lib_nom,
                                            points=[{k: r[k] for k in ("seed", "c1", "c2", "leq_nH", "rloss_ohm")}
                                                    for r in nomrecs], **land)),
               checks_ok=checks_ok)
    default, json_path = output_path(a.first, a.seeds, crit, dev=dev, out=bool(a.out))
    write_json_atomic(json_path, out)
    print(f"{'seed':>4} {'C1 pF':>7} {'C2 fF':>7} {'Leq nH':>7} {'Rloss':>7} {'stable':>6} pass  "
          f"(nominal code: Leq, Rloss)")
    for r in recs:
        print(f"{r['seed']:4d} {r['c1'] * 1e12:7.3f} {r['c2'] * 1e15:7.1f} {r['leq_nH']:7.2f} {r['rloss_ohm']:7.2f} "
              f"{str(r['stable']):>6} {'yes' if r['pass'] else 'NO':4s}  ({r['nominal_code']['leq_nH']:.2f} nH, "
              f"{r['nominal_code']['rloss_ohm']:+.2f} ohm)  open {_rhp(r, 'open')}, 50 ohm {_rhp(r, '50ohm')}, "
              f"min Re Z {r['stability']['min_rez_ohm']:.0f} ohm at {r['stability']['min_rez_f_Hz'] / 1e6:.1f} MHz")
    print(f"solved (Leq, Rloss): {nsolved}, of them stable open and into {S.RLOAD_OHM:g} ohm: {npass}")
    if suspects:
        print(f"fit RHP poles only >= {SUSPECT_F_HZ / 1e6:g} MHz at seeds {[r['seed'] for r in suspects]}: kicked "
              f"({t_kick:.1f} s); not confirmed (stable) at {[r['seed'] for r in suspects if r['stable']]}")
    print(f"pass: {npass} of {len(seeds)} seeds; wall {wall:.1f} s on {workers} worker(s), "
          f"{wall / len(seeds):.2f} s/seed (checks {t_check:.1f} s)")
    for x in resim:
        print(f"re-simulated seed {x['seed']} (.option seed, voltage drive): Leq {x['fresh_vdrive']['leq_nH']:.4f} "
              f"vs {x['loop']['leq_nH']:.4f} nH, Rloss {x['fresh_vdrive']['rloss_ohm']:.4f} vs "
              f"{x['loop']['rloss_ohm']:.4f} ohm: {'agree' if x['agree'] else 'DISAGREE'}")
    for x in kicks:
        print(f"stability of seed {x['seed']}, pole fit vs kick: " + ", ".join(
            f"{t} {x[t]['fit_stable']}/{x[t]['kick_stable']} "
            f"({'agree' if x[t]['agree'] else 'not visible to the kick' if x[t]['agree'] is None else 'DISAGREE'})"
            for t in ("open", "50ohm")))
    print(f"spread at the nominal code: Rloss std {sp['rloss_std_ohm']:.2f} ohm, Leq std {sp['leq_std_nH']:.2f} nH, "
          f"{sp['distinct']} distinct of {sp['n']}: {'ok' if sp_ok else 'FAIL'}")
    print(f"no mismatch ({lib_nom}): C1 {land['c1_rel_dev'] * 100:.3f} %, C2 {land['c2_rel_dev'] * 100:.3f} % from "
          f"the map, seeds identical {land['seeds_identical']}: {'ok' if land_ok else 'FAIL'}")
    if not checks_ok:
        print("mc: an independent check failed; figures.json not written", file=sys.stderr)
        return 1
    if default:
        fig_path = RUNS / "figures_dev.json" if dev else FIGURES_JSON
        merge_figures(corner, supply, {"mc_pass_seeds": npass}, path=fig_path)
        print(f"{fig_path}: {VIEW}/{corner}/{supply}/mc_pass_seeds = {npass}; details {json_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
