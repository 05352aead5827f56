"""The small-signal model (analysis/core_model.py) against the schematic in ngspice: Leq, Rloss at 100 MHz and the
floating-capacitor mode pole at the design's OPERATING points and on a C1 x C2 grid (tt, 1.8 V by default).

    PYTHONPATH=. .venv/bin/python analysis/core_model_vs_schematic.py      # prints the tables, writes the json
    ... --conditions tt/1.8,ss/1.8,ff/1.8                                  # more conditions (reported)
    ... --maps PATH                                                        # another maps json (operating points)
    ... --no-grid / --no-figures                                           # operating points only / no figures.json

Operating points (`operating_points`): from the maps json (sim/gyrator_core/maps.py, build/gyrator_core/maps.json):
per condition and target 40/60/80 nH its band, trim and C1 (targets.<nH>.point) and the C2 of Rloss -R / 0 / +R
(targets.<nH>.inv: c2_lo, c2_0, c2_hi; R = span_ohm, the spec's 10 ohm): nine points, band 2 where the maps chose
it.  No maps json holding the condition, or a target or C2 missing: no comparison (exit 1, no figure).
Grid (reported): C1 0.75/1.5/2.5/3.5 pF x C2 0.1/0.3/0.6/1.0 pF at trim 0 and at the nominal trim (the maps' 60 nH
band-1 trim; study B's when there is none), band 1.

Schematic: the committed netlist build/gyrator_core/gyrator_core.sch.spice (sim/gyrator_core/dut.py NETLIST); the
deck header (models, bias emulation, supplies, XDUT) and the code `alter` lines (C1, C2, trim, band) are dut.py's.
One ngspice process per condition: per code (band, trim) an operating point (node voltages, every FET's operating
point printed), then per point Zin at 100 MHz (`ac lin 1`) and a sweep 10 kHz - 10 GHz (FIT_NPD points/decade) for
the pole fit; then one more process per code: every FET of the netlist alone, its own instance line, its terminals
held at the schematic's operating point, Y (4 x 4) measured (G at 1 MHz, C at 100 MHz).

Three columns per point:
  model   core_model at the gm/ID tables with their VDS axis (its hand operating point: core_model.hand_op);
  ymod    the same network with each FET stamped by its measured terminal admittance (bench replicas by their
          operating point): the STRUCTURE CHECK -- it must give the schematic's Leq, Rloss and mode pole within
          STRUCTURE_REL_LIMIT (1 %), else the run fails (exit 1): what is left between model and schematic is then
          the tables' figures, not the network;
  sch     ngspice: Leq, Rloss from Zin at 100 MHz; the mode pole from an AAA rational fit of Zin
          (sim/gyrator_core/stability.aaa, aaa_poles; the fit's relative residual <= FIT_MAX_RESIDUAL, else no
          figure and exit 1), identified by core_model.mode_pair: the pole of 1-200 MHz with the largest |r/p| in
          Zin (an overdamped mode is two real poles: the dominant one); the same rule on the model's and ymod's
          exact poles (on the model it is the pole core_model.mode_pole follows from the origin: tested).

Relative differences (model against sch; ymod the same way):
  Leq     (L_model - L_sch) / |L_sch|
  Rloss   (R_model - R_sch) / max(|R_sch|, RLOSS_FLOOR_OHM)   (near Rloss 0 a relative figure would blow up:
          below 10 ohm the difference counts against 10 ohm, the spec's +-10 ohm tuning window)
  pole    |p_model - p_sch| / |p_sch|   (complex distance: damping and frequency both count)
Outputs: build/gyrator_core/model_vs_schematic.json -- model_vs_schematic_pct, THE FIGURE: the worst of the three
quantities over the OPERATING points of the condition, in %; leq_worst_rel, rloss_worst_rel, pole_worst_rel
(fractions), leq_within_20pct, rloss_within_20pct, pole_within_20pct (<= MODEL_REL_LIMIT) and worst_at, all over the
operating points (also under operating_points); the grid's worst under grid and as grid_model_vs_schematic_pct
(reported, no limit); the nominal trim's under nominal_trim; structure_check; attribution (the worst differences
with the schematic's own gds, gm, or both swapped into the model); per-device figures (devices); every row.  With
the committed netlist, model_vs_schematic_pct goes to figures.json schematic/<corner>/<supply>/ (the spec row
model_agreement_pct, limit 20 % in spec/gyrator_core.yaml) and the grid's beside it as
model_vs_schematic_grid_pct (reported).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis import core_model as cm  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from sim.gyrator_core import dut, stability  # noqa: E402

OUT_JSON = BUILD / "gyrator_core" / "model_vs_schematic.json"
MAPS_JSONS = (BUILD / "gyrator_core" / "maps.json",)       # sim/gyrator_core/maps.py MAPS_JSON
RUN_ROOT = BUILD / "hand_model"
CORNER, SUPPLY = "tt", "1.8"
C1_GRID_F = cm.C1_GRID
C2_GRID_F = cm.C2_GRID
# study B's band-1 trims (analysis/redesign/b/README.md table: 60 nH, else 80 nH where 60 nH took band 2), used
# until build/gyrator_core/maps.json holds the maps' own
NOMINAL_TRIM_FALLBACK_A = {("tt", "1.8"): -13.1e-6, ("tt", "1.62"): -9.9e-6, ("ss", "1.8"): 21.6e-6,
                           ("ss", "1.62"): 28.4e-6, ("ff", "1.8"): -55.1e-6, ("ff", "1.62"): -51.9e-6}
MODEL_REL_LIMIT = 0.20               # the issue's 20 %; spec/gyrator_core.yaml holds the binding copy
RLOSS_FLOOR_OHM = 10.0
STRUCTURE_REL_LIMIT = 0.01           # the network at the schematic's own admittances vs the schematic
FIGURE_KEY = "model_vs_schematic_pct"  # figures.json schematic/<corner>/<supply>/<key>: spec row model_agreement_pct
GRID_FIGURE_KEY = "model_vs_schematic_grid_pct"   # the grid's worst (reported beside it, no spec row)
FIT_NPD, FIT_F0, FIT_F1 = 40, 1e4, 1e10
FIT_MAX_RESIDUAL = 1e-4              # AAA's relative residual on the samples (the gate stability.fit_verdict had
                                     # before it refused every fit short of its own tolerance)
OP_PARAMS = ("gm", "gds", "gmbs", "id", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css",
             "csb", "cbg", "cbd", "cbs", "cbb", "capbd", "capbs", "cgso", "cgdo", "cgbo")
TERMS = ("g", "d", "s", "b")


class CompareError(RuntimeError):
    """The comparison has no figure to give (fail closed)."""


# ------------------------------------------------------------------------------ the gates (pure)
def rel_leq(model: float, sch: float) -> float:
    return (model - sch) / abs(sch)


def rel_rloss(model: float, sch: float) -> float:
    return (model - sch) / max(abs(sch), RLOSS_FLOOR_OHM)


def rel_pole(model: complex, sch: complex) -> float:
    return abs(model - sch) / abs(sch)


QUANTITIES = ("leq", "rloss", "pole")


def gate(rows: list[dict], limit: float = MODEL_REL_LIMIT, suffix: str = "") -> dict:
    """Worst |difference| per quantity over the rows (row keys d_leq, d_rloss, d_pole + suffix) and whether it
    is within `limit`.  A row without a figure (None / nan) makes that quantity fail closed."""
    out = {}
    for q in QUANTITIES:
        vals = [r.get(f"d_{q}{suffix}") for r in rows]
        ok = bool(vals) and all(v is not None and math.isfinite(v) for v in vals)
        worst, at = None, None
        if ok:
            k = int(np.argmax([abs(v) for v in vals]))
            worst = abs(vals[k])
            at = {key: rows[k][key] for key in ("trim_uA", "c1_pF", "c2_pF") if key in rows[k]}
        out[q] = dict(worst_rel=worst, at=at, within=bool(ok and worst <= limit))
    return out


def spec_figure(g: dict) -> float | None:
    """The spec row's figure (spec/gyrator_core.yaml model_agreement_pct, key model_vs_schematic_pct): the worst of
    the three worst relative differences, in %; None (no figure) when any is missing."""
    w = [g[q]["worst_rel"] for q in QUANTITIES]
    return None if any(x is None for x in w) else 100.0 * max(w)


def structure_problems(g_opm: dict, limit: float = STRUCTURE_REL_LIMIT) -> list[str]:
    """The check of the network itself: stamped with the schematic's own terminal admittances it must give
    the schematic's Leq, Rloss and mode pole within `limit` (else the model's structure, or the pole fit, is
    wrong and no model figure is trusted)."""
    out = []
    for q in QUANTITIES:
        if g_opm[q]["within"]:
            continue
        w = g_opm[q]["worst_rel"]
        out.append(f"structure check: {q} of the network at the schematic's own admittances is "
                   f"{'not computed' if w is None else f'{w:.3%} off'} (limit {limit:.0%}) at {g_opm[q]['at']}")
    return out


# ------------------------------------------------------------------------------ the nominal trim
def nominal_trim(corner: str = CORNER, supply: str = SUPPLY) -> tuple[float, str]:
    """The maps' trim at the condition: the 60 nH (else 80 nH) point in band 1 of the maps json
    (sim/gyrator_core/mc.nominal_point reads it); study B's trim there when there is none."""
    from sim.gyrator_core import mc
    for path in MAPS_JSONS:
        for tgt in (60.0, 80.8, 80.0):     # the middle target, else the top one (aimed 1 % inside 80 nH)
            try:
                pt = mc.nominal_point(corner, supply, tgt, path)
            except mc.MCError:
                continue
            if pt["band"] == 1:
                rel = path.relative_to(REPO) if path.is_relative_to(REPO) else path
                return pt["trim"], f"{rel} ({corner} {supply} V, {tgt:g} nH, band 1)"
    if (corner, supply) not in NOMINAL_TRIM_FALLBACK_A:
        raise CompareError(f"no maps json trim and no study-B trim for {corner} {supply} V")
    return (NOMINAL_TRIM_FALLBACK_A[(corner, supply)],
            f"study B's band-1 trim at {corner} {supply} V (no maps json with a band-1 trim yet)")


# ------------------------------------------------------------------------------ the operating points
OP_TARGETS_NH = (40.0, 60.0, 80.0)      # when a maps json does not list its targets
OP_C2_KEYS = (("c2_lo", -1), ("c2_0", 0), ("c2_hi", +1))   # the C2 of Rloss -R, 0, +R (R = the maps' span)


def operating_points(corner: str = CORNER, supply: str = SUPPLY, paths=None) -> tuple[list[dict], str]:
    """The design's operating points at a condition, from the maps json (sim/gyrator_core/maps.py:
    conditions["<corner> <supply> V"].targets["<nH>"]: point.band, .trim, .c1; inv.c2_lo, .c2_0, .c2_hi, the C2
    of Rloss -R / 0 / +R): per target 40/60/80 nH three points.  -> ([{target_nH, band, trim, c1, c2, rloss_at}],
    source).  No maps json with the condition, or a target or C2 missing: CompareError (no figure, fail closed)."""
    tried = []
    for path in (MAPS_JSONS if paths is None else paths):
        path = Path(path)
        if not path.is_file():
            tried.append(f"{path}: absent")
            continue
        cond = json.loads(path.read_text()).get("conditions", {}).get(f"{corner} {supply} V")
        if not cond or "targets" not in cond:
            tried.append(f"{path}: no {corner} {supply} V targets")
            continue
        out = []
        for tgt in cond.get("targets_nH") or OP_TARGETS_NH:      # the maps' own targets (aimed inside the limits)
            t = cond["targets"].get(f"{tgt:g}")
            if not t or not t.get("point") or not t.get("inv"):
                raise CompareError(f"{path}: {corner} {supply} V has no {tgt:g} nH point")
            pt, inv = t["point"], t["inv"]
            for key, sgn in OP_C2_KEYS:
                if inv.get(key) is None:
                    raise CompareError(f"{path}: {corner} {supply} V {tgt:g} nH has no {key}")
                out.append(dict(target_nH=tgt, band=int(pt["band"]), trim=float(pt["trim"]), c1=float(pt["c1"]),
                                c2=float(inv[key]), rloss_at=sgn * float(cond.get("span_ohm", 0.0)), c2_key=key))
        rel = path.relative_to(REPO) if path.is_relative_to(REPO) else path
        return out, f"{rel} ({corner} {supply} V)"
    raise CompareError(f"no operating points for {corner} {supply} V: " + "; ".join(tried))


# ------------------------------------------------------------------------------ the schematic run
def netlist_path() -> Path:
    return dut.NETLIST if dut.NETLIST.is_file() else dut.STUDY_B_NETLIST


def absent_devices(netlist: Path) -> tuple:
    """Design FETs the netlist's DUT subckt does not instance (X<name>): the study-B netlist has no bypass MOS caps."""
    sub = dut.load(netlist)
    from pgflow import netlist as spnet
    blocks = [b for b in spnet.read_subckts(sub.path) if b.name == sub.subckt]
    have = {ln.split()[0][1:].lower() for ln in blocks[0].elements("X")}
    return tuple(f.name for f in cm.load_core().fets if f.name.lower() not in have)


def _ports(netlist: Path) -> set:
    return {p.lower() for p in dut.load(netlist).ports}


def dut_nets(netlist: Path) -> list[str]:
    """Every net of the design's FETs except vss (node 0)."""
    nets = []
    for f in cm.load_core().fets:
        for n in (f.d, f.g, f.s, f.b):
            if n != "vss" and n not in nets:
                nets.append(n)
    return nets


def _vpath(net: str, netlist: Path) -> str:
    return net if net.lower() in _ports(netlist) else f"xdut.{net}"


def replica_paths() -> list[tuple[str, str]]:
    """(model name "R:<pin>", BSIM4 path) of each bias replica of the bench (XBIAS.XR<pin>)."""
    core = cm.load_core()
    out = []
    for pin, dev, _ in cm.load_bench().replicas:
        f = core.fet(dev)
        out.append((f"R:{pin}", f"m.xbias.xr{pin.lower()}.msky130_fd_pr__{f.model}"))
    return out


def _bsim(f: cm.Fet) -> str:
    return f"m.xdut.x{f.name.lower()}.msky130_fd_pr__{f.model}"


def op_seed_lines(sets, netlist: Path, corner: str = CORNER, supply: str = SUPPLY) -> str:
    """The maps' operating-point seed (`.nodeset` lines, sim/gyrator_core/mc.op_seed = maps.Condition.prepare)
    at the highest band of the sets and that band's first trim: the core has a second, dead DC state, and an
    unseeded `op` at the 80.8 nH code (band 1, trim -15.4 uA, tt 1.8 V) landed on it (Leq -1.6 nH where the maps
    read 80.8 nH); a band-2 seed serves band-1 points too (maps.seed_point)."""
    from sim.gyrator_core import mc
    band = max(b for b, _, _ in sets)
    trim = next(t for b, t, _ in sets if b == band)
    seed = mc.op_seed(corner, supply, dict(band=band, trim=trim), netlist=netlist, root=RUN_ROOT / "op_seed")
    return seed["nodeset"].rstrip("\n")


def deck(sets, netlist: Path, corner: str = CORNER, supply: str = SUPPLY) -> str:
    """sets: [(band, trim, [(c1, c2), ...])]: per set an operating point (node voltages, every FET's op), then
    per point Zin at 100 MHz and the fit sweep."""
    core = cm.load_core()
    excl = absent_devices(netlist)
    fets = [f for f in core.fets if f.name not in excl]
    lines = [dut.header(corner, supply, netlist=netlist).rstrip("\n"), op_seed_lines(sets, netlist, corner, supply),
             "IAC 0 in dc 0 ac 1", ".control"]
    k = 0
    for it, (band, trim, points) in enumerate(sets):
        lines += dut.code_lines(trim=trim, band=band, netlist=netlist) + ["op"]
        for net in dut_nets(netlist):
            lines += [f"let nv = v({_vpath(net, netlist)})", f"echo NV {it} {net} $&nv"]
        for name, path in [(f.name, _bsim(f)) for f in fets] + replica_paths():
            for q in OP_PARAMS:
                lines.append(f"let opv = @{path}[{q}]")
                lines.append(f"echo OP {it} {name} {q} $&opv")
        lines.append("destroy all")
        for c1, c2 in points:
            lines += dut.code_lines(c1=c1, c2=c2, netlist=netlist)
            lines += [f"ac lin 1 {cm.F_HZ:g} {cm.F_HZ:g}", "let zr = real(v(in))", "let zi = imag(v(in))",
                      f"echo PT {k} $&zr $&zi", "destroy all",
                      f"ac dec {FIT_NPD} {FIT_F0:g} {FIT_F1:g}",
                      ngspice.wrdata_lines(f"z{k}.txt", ["v(in)"]).strip(), "destroy all"]
            k += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class SchRun:
    z100: dict        # k -> complex Zin at 100 MHz
    sweep: dict       # k -> (f, Z)
    op: dict          # it -> {fet: {param: value}}
    netlist: Path
    elapsed_s: float
    volts: dict = None   # it -> {net: V} (the DUT's operating point)
    ymat: dict = None    # it -> {fet: (G 4x4, C 4x4)} terminal admittance of each FET at that point


def run_schematic(sets, tag: str = "mvs", netlist: Path | None = None, corner: str = CORNER,
                  supply: str = SUPPLY) -> SchRun:
    """sets: [(band, trim, [(c1, c2), ...])] (deck)."""
    nl = Path(netlist) if netlist else netlist_path()
    run_dir = RUN_ROOT / tag
    n = sum(len(pts) for _, _, pts in sets)
    r = ngspice.run(deck(sets, nl, corner, supply), run_dir, tag, expect_files=[f"z{k}.txt" for k in range(n)])
    z100, op, volts = {}, {}, {}
    for ln in r.stdout.splitlines():
        t = ln.split()
        if t[:1] == ["PT"] and len(t) == 4:
            z100[int(t[1])] = complex(float(t[2]), float(t[3]))
        elif t[:1] == ["OP"] and len(t) == 5:
            op.setdefault(int(t[1]), {}).setdefault(t[2], {})[t[3]] = float(t[4])
        elif t[:1] == ["NV"] and len(t) == 4:
            volts.setdefault(int(t[1]), {})[t[2]] = float(t[3])
    if len(z100) != n:
        raise CompareError(f"{run_dir}: {len(z100)} of {n} points printed")
    excl = absent_devices(nl)
    fets = [f for f in cm.load_core().fets if f.name not in excl]
    for it in range(len(sets)):
        for name in [f.name for f in fets] + [n for n, _ in replica_paths()]:
            got = op.get(it, {}).get(name, {})
            if sorted(got) != sorted(OP_PARAMS):
                raise CompareError(f"{run_dir}: operating point of {name} incomplete ({sorted(got)})")
    sweep = {}
    for k in range(n):
        tb = ngspice.read_wrdata(run_dir / f"z{k}.txt")
        f = tb.data[:, 0]
        sweep[k] = (f, tb.col("v(in)"))
    ymat = {it: terminal_y(volts[it], nl, f"{tag}_y{it}", corner) for it in range(len(sets))}
    return SchRun(z100, sweep, op, nl, r.elapsed_s, volts, ymat)


Y_F_LO, Y_F_HI = 1e6, 1e8     # terminal admittance: G = Re Y(Y_F_LO), C = Im Y(Y_F_HI) / w


def instance_lines(netlist: Path) -> dict:
    """{FET name: its X line in the DUT subckt} (continuations joined)."""
    from pgflow import netlist as spnet
    sub = dut.load(netlist)
    blk = [b for b in spnet.read_subckts(sub.path) if b.name == sub.subckt][0]
    return {ln.split()[0][1:].upper(): ln for ln in blk.elements("X")}


def terminal_y(volts: dict, netlist: Path, tag: str, corner: str = CORNER) -> dict:
    """Each core FET alone, its instance line as in the netlist, its terminals held by sources at the DUT's
    operating point; one copy per driven terminal (ac 1 on that one): Y[i][j] = current into terminal i per
    volt on terminal j.  -> {fet: (G, C)} with G = Re Y at Y_F_LO and C = Im Y / w at Y_F_HI (quasi-static)."""
    inst = instance_lines(netlist)
    v = dict(volts, vss=0.0)
    fets = [f for f in cm.load_core().fets if f.name.upper() in inst]
    spec = dut.load_spec()
    lines = ["terminal admittances", ngspice.lib_line(dut.lib_section_of(spec, corner)),
             f".temp {spec['conditions']['temperature_C']:g}"]
    for f in fets:
        toks = inst[f.name.upper()].split()
        for t in range(4):
            nodes = [f"n_{f.name}_{t}_{x}" for x in range(4)]
            lines.append(" ".join([f"X{f.name}_{t}"] + nodes + toks[5:]))
            for x, net in enumerate((f.d, f.g, f.s, f.b)):
                lines.append(f"V{f.name}_{t}_{x} {nodes[x]} 0 dc {v[net]:.9g} ac {1 if x == t else 0}")
    lines.append(".control")
    for k, fq in enumerate((Y_F_LO, Y_F_HI)):
        lines.append(f"ac lin 1 {fq:g} {fq:g}")
        for f in fets:
            for t in range(4):
                for x in range(4):
                    src = f"v{f.name}_{t}_{x}".lower()
                    lines += [f"let yr = real(-i({src}))", f"let yi = imag(-i({src}))",
                              f"echo Y {k} {f.name} {x} {t} $&yr $&yi"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", RUN_ROOT / tag, tag)
    y = {}
    for ln in r.stdout.splitlines():
        t = ln.split()
        if t[:1] == ["Y"] and len(t) == 7:
            y[(int(t[1]), t[2], int(t[3]), int(t[4]))] = complex(float(t[5]), float(t[6]))
    out = {}
    order = (1, 0, 2, 3)          # the sources are d, g, s, b; the model's matrix is g, d, s, b
    for f in fets:
        try:
            G = [[y[(0, f.name, order[i], order[j])].real for j in range(4)] for i in range(4)]
            C = [[y[(1, f.name, order[i], order[j])].imag / (2 * math.pi * Y_F_HI) for j in range(4)] for i in range(4)]
        except KeyError as e:
            raise CompareError(f"{RUN_ROOT / tag}: terminal admittance of {f.name} incomplete ({e})") from e
        out[f.name] = (G, C)
    return out


def y_overrides(ymat: dict) -> tuple:
    """core_model.Design.op_params: each FET stamped by its measured terminal admittance (G, C; g, d, s, b)."""
    return tuple((n, dict(ymat_g=G, ymat_c=C, on=True)) for n, (G, C) in ymat.items())


ATTRIBUTION = {"gds": ("gds",), "gm": ("gm",), "gm+gds": ("gm", "gds")}


def swap_overrides(ymat: dict, what: tuple) -> tuple:
    """The tables' figures with the schematic's own terminal gm (Y_dg) and/or gds (Y_dd) swapped in (MOS caps left
    as they are): which of the tables' figures the model's difference comes from."""
    core = cm.load_core()
    out = []
    for n, (G, _) in ymat.items():
        f = core.fet(n)
        if f.d == f.s == f.b:
            continue
        q = {}
        if "gm" in what:
            q["gm"] = G[1][0]
        if "gds" in what:
            q["gds"] = G[1][1]
        out.append((n, q))
    return tuple(out)


def op_overrides(op_it: dict) -> tuple:
    """core_model.Design.op_params from the schematic's operating point: gm, gds, gmb and the capacitances."""
    out = []
    for name, p in op_it.items():
        cmat = [[p["c" + a + b] for b in TERMS] for a in TERMS]
        out.append((name, dict(gm=p["gm"], gds=p["gds"], gmb=p["gmbs"], cmat=cmat, cmat3=None, cgs=p["cgso"],
                               cgd=p["cgdo"], cgb=p["cgbo"], cdb=p["capbd"], csb=p["capbs"], on=True)))
    return tuple(out)


def fit_poles(f: np.ndarray, z: np.ndarray) -> tuple[np.ndarray, np.ndarray, float]:
    """AAA fit of Zin(j 2 pi f) (stability.aaa, normalised to Grad/s): poles, residues (rad/s), residual."""
    s = 2j * np.pi * f
    sn = 2 * np.pi * 1e9
    zs, fv, w = stability.aaa(s / sn, z)
    resid = float(np.max(np.abs(stability._eval(s / sn, zs, fv, w) - z)) / np.max(np.abs(z)))
    p, r = stability.aaa_poles(zs, fv, w)
    return p * sn, r * sn, resid


def sch_mode(f, z) -> tuple[complex, float]:
    """The schematic's mode: core_model.dominant_pole on the AAA fit of its Zin; and the fit residual."""
    p, r, resid = fit_poles(f, z)
    ok = np.isfinite(p)
    return cm.mode_pair(p[ok], r[ok])[0], resid


# ------------------------------------------------------------------------------ the comparison
def device_figures(d: cm.Design, sch: SchRun, it: int) -> dict:
    """Per core FET at trim index it: the tables' hand figures beside the schematic's (terminal gm = Y_dg,
    gds = Y_dd at Y_F_LO, the drain current and VDS of its operating point)."""
    op = d.op()
    out = {}
    for name, (G, _) in sch.ymat[it].items():
        t = op.dev[name]
        f = cm.load_core().fet(name)
        v = dict(sch.volts[it], vss=0.0)
        out[name] = dict(id_uA_model=t["id"] * 1e6, id_uA_sch=abs(sch.op[it][name]["id"]) * 1e6,
                         gm_mS_model=t["gm"] * 1e3, gm_mS_sch=G[1][0] * 1e3,
                         gds_mS_model=t["gds"] * 1e3, gds_mS_sch=G[1][1] * 1e3,
                         vds_V_model=op.vds.get(name), vds_V_sch=abs(v[f.d] - v[f.s]))
    return out


def _row(d: cm.Design, sch: SchRun, it: int, k: int, opp: tuple, problems: list, **label) -> dict:
    """One comparison point: the model, the structure check (ymod) and the schematic, their differences and the
    attribution (the tables with the schematic's gm / gds swapped in)."""
    mhz = lambda p: p / (2 * math.pi * 1e6)  # noqa: E731
    dop = replace(d, op_params=opp)
    lm, rm = cm.leq_rloss(cm.build(d))
    lo, ro = cm.leq_rloss(cm.build(dop))
    pm, po = cm.mode_dominant(d), cm.mode_dominant(dop)
    ph = cm.mode_pole(d)
    z = sch.z100[k]
    ls, rs = z.imag / (2 * math.pi * cm.F_HZ), z.real
    ps, resid = sch_mode(*sch.sweep[k])
    row = dict(**label, band=d.band, trim_uA=d.trim_A * 1e6, c1_pF=d.c1 * 1e12, c2_pF=d.c2 * 1e12,
               leq_model_nH=lm * 1e9, leq_opm_nH=lo * 1e9, leq_sch_nH=ls * 1e9,
               rloss_model_ohm=rm, rloss_opm_ohm=ro, rloss_sch_ohm=rs,
               pole_model_MHz=[mhz(pm.real), mhz(pm.imag)], pole_opm_MHz=[mhz(po.real), mhz(po.imag)],
               pole_sch_MHz=[mhz(ps.real), mhz(ps.imag)], fit_residual=resid,
               pole_model_homotopy_MHz=[mhz(ph.real), mhz(ph.imag)],
               d_leq=rel_leq(lm, ls), d_rloss=rel_rloss(rm, rs), d_pole=rel_pole(pm, ps),
               d_leq_opm=rel_leq(lo, ls), d_rloss_opm=rel_rloss(ro, rs), d_pole_opm=rel_pole(po, ps))
    for lbl, what in ATTRIBUTION.items():
        da = replace(d, op_params=swap_overrides(sch.ymat[it], what))
        la, ra = cm.leq_rloss(cm.build(da))
        row[f"d_leq_{lbl}"], row[f"d_rloss_{lbl}"] = rel_leq(la, ls), rel_rloss(ra, rs)
        row[f"d_pole_{lbl}"] = rel_pole(cm.mode_dominant(da), ps)
    if not resid <= FIT_MAX_RESIDUAL:
        problems.append(f"band {d.band} trim {d.trim_A * 1e6:+.1f} uA C1 {d.c1 * 1e12:g} C2 {d.c2 * 1e12:g} pF: pole fit "
                        f"residual {resid:.2g} (limit {FIT_MAX_RESIDUAL:g}): no schematic mode figure")
        row["d_pole"] = row["d_pole_opm"] = None
    return row


def _worst(g: dict) -> dict:
    return {**{f"{q}_worst_rel": g[q]["worst_rel"] for q in QUANTITIES},
            **{f"{q}_within_20pct": g[q]["within"] for q in QUANTITIES},
            "worst_at": {q: g[q]["at"] for q in QUANTITIES}, "pct": spec_figure(g)}


def compare(trims=None, points=None, tag: str = "mvs", netlist: Path | None = None, corner: str = CORNER,
            supply: str = SUPPLY, op_points=None, grid: bool = True) -> tuple[str, dict]:
    """Run the schematic at the operating points (operating_points: the maps' 40/60/80 nH codes at Rloss -R/0/+R)
    and, with grid, at every (trim, C1, C2) of the grid (trims 0 and the nominal); evaluate the model and the
    structure check there; the table and the json figures (module docstring).  op_points: a list of
    operating_points' dicts instead of the maps json's ([]: none, no spec figure)."""
    t0 = time.monotonic()
    problems = []
    if op_points is None:
        op_points, op_src = operating_points(corner, supply)
    else:
        op_src = "given"
    sets = []                         # (band, trim, [(c1, c2)], kind, labels)
    if grid:
        trim_nom, trim_src = nominal_trim(corner, supply)
        trims = (0.0, trim_nom) if trims is None else tuple(trims)
        pts = [(c1, c2) for c1 in C1_GRID_F for c2 in C2_GRID_F] if points is None else list(points)
        for t in trims:
            sets.append((1, t, pts, "grid", [{} for _ in pts]))
    else:
        trims, trim_src = (), "-"
    by_code: dict = {}
    for q in op_points:
        by_code.setdefault((q["band"], q["trim"]), []).append(q)
    for (band, trim), qs in by_code.items():
        sets.append((band, trim, [(q["c1"], q["c2"]) for q in qs], "op",
                     [dict(target_nH=q["target_nH"], rloss_at_ohm=q["rloss_at"]) for q in qs]))
    sch = run_schematic([(b, t, p) for b, t, p, _, _ in sets], tag, netlist, corner, supply)
    excl = absent_devices(sch.netlist)
    rows = []
    k = 0
    devices = {}
    for it, (band, trim, pts, kind, labels) in enumerate(sets):
        opp = y_overrides(sch.ymat[it]) + tuple(o for o in op_overrides(sch.op[it]) if o[0].startswith("R:"))
        d_it = cm.Design(corner=corner, vdd=float(supply), trim_A=trim, band=band, exclude=excl)
        devices[f"band{band} {trim * 1e6:+.1f}"] = device_figures(d_it, sch, it)
        for (c1, c2), lab in zip(pts, labels):
            rows.append(_row(replace(d_it, c1=c1, c2=c2), sch, it, k, opp, problems, kind=kind, **lab))
            k += 1
    grid_rows = [r for r in rows if r["kind"] == "grid"]
    op_rows = [r for r in rows if r["kind"] == "op"]
    g_grid = gate(grid_rows)
    g_nom = gate([r for r in grid_rows if trims and r["trim_uA"] == trims[-1] * 1e6])
    g_op = gate(op_rows)
    g_opm = gate(rows, STRUCTURE_REL_LIMIT, suffix="_opm")
    problems += structure_problems(g_opm)
    nl = sch.netlist
    fig = dict(condition=dict(corner=corner, supply=supply, f_Hz=cm.F_HZ),
               schematic_netlist=str(nl.relative_to(REPO) if nl.is_relative_to(REPO) else nl),
               design=cm.load_core().source, devices_left_out=list(excl), trims_uA=[t * 1e6 for t in trims],
               nominal_trim_source=trim_src, operating_points_source=op_src,
               definitions=dict(leq="(L_model - L_sch) / |L_sch|",
                                rloss=f"(R_model - R_sch) / max(|R_sch|, {RLOSS_FLOOR_OHM:g} ohm)",
                                pole="|p_model - p_sch| / |p_sch| (complex); each side's mode (core_model.mode_pair): "
                                     f"the pole of {cm.MODE_F_MIN_HZ / 1e6:g}-{cm.MODE_F_MAX_HZ / 1e6:g} MHz with "
                                     "the largest |r/p| in Zin (the schematic's poles from an AAA fit of its Zin)",
                                figure="model_vs_schematic_pct: the worst of the three over the OPERATING points "
                                       "(the maps' 40/60/80 nH codes at Rloss -R/0/+R); the grid's worst is "
                                       "grid_model_vs_schematic_pct (reported)"),
               limit_rel=MODEL_REL_LIMIT,
               operating_points=_worst(g_op), n_operating_points=len(op_rows),
               leq_worst_rel=g_op["leq"]["worst_rel"], rloss_worst_rel=g_op["rloss"]["worst_rel"],
               pole_worst_rel=g_op["pole"]["worst_rel"],
               leq_within_20pct=g_op["leq"]["within"], rloss_within_20pct=g_op["rloss"]["within"],
               pole_within_20pct=g_op["pole"]["within"],
               worst_at={q: g_op[q]["at"] for q in QUANTITIES},
               model_vs_schematic_pct=spec_figure(g_op) if op_rows else None,
               grid=_worst(g_grid) if grid_rows else None,
               grid_model_vs_schematic_pct=spec_figure(g_grid) if grid_rows else None,
               nominal_trim=({"trim_uA": trims[-1] * 1e6, **_worst(g_nom)} if trims else None),
               attribution={lbl: {f"{q}_worst_rel": gate(rows, suffix=f"_{lbl}")[q]["worst_rel"] for q in QUANTITIES}
                            for lbl in ATTRIBUTION},
               structure_check=dict(limit_rel=STRUCTURE_REL_LIMIT, ok=not structure_problems(g_opm),
                                    **{f"{q}_worst_rel": g_opm[q]["worst_rel"] for q in QUANTITIES}),
               problems=problems, devices=devices, rows=rows,
               elapsed_s=time.monotonic() - t0, ngspice_s=sch.elapsed_s)
    return table(fig), fig


def _pct(x):
    return "   -  " if x is None else f"{100 * x:+6.1f}"


def table(fig: dict) -> str:
    out = [f"model vs schematic, {fig['condition']['corner']} {fig['condition']['supply']} V, "
           f"{fig['condition']['f_Hz'] / 1e6:g} MHz; schematic {fig['schematic_netlist']}; model {fig['design']}"
           + (f" without {', '.join(fig['devices_left_out'])} (not in that netlist)" if fig["devices_left_out"] else "")
           + f"; grid trims: nominal from {fig['nominal_trim_source']}; operating points from "
           f"{fig['operating_points_source']}",
           "model = gm/ID tables (VDS axis) at the hand operating point; ymod = the same network with each FET's "
           "terminal admittance measured on the schematic's operating point (the structure check); sch = ngspice.",
           "d% = model against sch: Leq relative; Rloss against max(|R_sch|, 10 ohm); mode pole: complex distance "
           "over |p_sch|.  Poles p/2pi in MHz."]
    hdr = ["point", "band", "trim uA", "C1 pF", "C2 pF", "Leq mod", "Leq ymod", "Leq sch", "dL%", "R mod", "R ymod",
           "R sch", "dR%", "p mod", "p ymod", "p sch", "dp%", "ymod dL%", "dR%", "dp%"]
    cp = lambda p: f"{p[0]:.2f}{p[1]:+.2f}j"  # noqa: E731

    def rows_of(kind):
        out_rows = []
        for r in fig["rows"]:
            if r["kind"] != kind:
                continue
            lbl = (f"{r['target_nH']:g}nH R{r['rloss_at_ohm']:+g}" if kind == "op" else "grid")
            out_rows.append([lbl, str(r["band"]), f"{r['trim_uA']:+.1f}", f"{r['c1_pF']:.3f}", f"{r['c2_pF']:.3f}",
                             f"{r['leq_model_nH']:.1f}", f"{r['leq_opm_nH']:.1f}", f"{r['leq_sch_nH']:.1f}",
                             _pct(r["d_leq"]), f"{r['rloss_model_ohm']:.1f}", f"{r['rloss_opm_ohm']:.1f}",
                             f"{r['rloss_sch_ohm']:.1f}", _pct(r["d_rloss"]), cp(r["pole_model_MHz"]),
                             cp(r["pole_opm_MHz"]), cp(r["pole_sch_MHz"]), _pct(r["d_pole"]),
                             _pct(r["d_leq_opm"]), _pct(r["d_rloss_opm"]), _pct(r["d_pole_opm"])])
        return out_rows

    for kind, title, g in (("grid", "C1 x C2 grid (reported)", fig["grid"]),
                           ("op", "operating points (the spec figure)", fig["operating_points"])):
        rr = rows_of(kind)
        if not rr:
            continue
        out.append(f"\n[{title}]")
        out.append(cm._fmt_table(hdr, rr))
        for q in QUANTITIES:
            w = g[f"{q}_worst_rel"]
            out.append(f"  {q}: worst |d| {'-' if w is None else f'{100 * w:.1f} %'} at {g['worst_at'][q]} -> within "
                       f"20 %: {g[f'{q}_within_20pct']}")
    sc = fig["structure_check"]
    out.append("\nstructure check (all points): " + ", ".join(
        f"{q} {'-' if sc[f'{q}_worst_rel'] is None else '%.2f %%' % (100 * sc[f'{q}_worst_rel'])}" for q in QUANTITIES)
        + f" (limit {100 * sc['limit_rel']:g} %)")
    for lbl, a in fig["attribution"].items():
        out.append(f"attribution: the tables with the schematic's {lbl} swapped in: worst |d| " + ", ".join(
            f"{q} {'-' if a[f'{q}_worst_rel'] is None else '%.1f %%' % (100 * a[f'{q}_worst_rel'])}" for q in QUANTITIES))
    gp = fig["grid_model_vs_schematic_pct"]
    mp = fig["model_vs_schematic_pct"]
    out.append(f"model_vs_schematic_pct (operating points, the spec figure): {'-' if mp is None else f'{mp:.1f} %'}; "
               f"grid_model_vs_schematic_pct (reported): {'-' if gp is None else f'{gp:.1f} %'}")
    for p in fig["problems"]:
        out.append("PROBLEM: " + p)
    out.append(f"{len(fig['rows'])} points; ngspice {fig['ngspice_s']:.0f} s, total {fig['elapsed_s']:.0f} s")
    return "\n".join(out)


def main(argv=None) -> int:
    global MAPS_JSONS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", type=Path, default=OUT_JSON, help="the comparison's json (tt 1.8 V; other "
                    "conditions beside it as model_vs_schematic_<corner>_<supply>.json)")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="DUT netlist (default: the committed schematic netlist; another one writes no figures.json)")
    ap.add_argument("--conditions", default=f"{CORNER}/{SUPPLY}", help="comma list of corner/supply, e.g. tt/1.8,ss/1.8")
    ap.add_argument("--maps", type=Path, action="append", default=None,
                    help=f"maps json(s) with the operating points (default {MAPS_JSONS[0]}); the first holding "
                         "the condition is used")
    ap.add_argument("--no-grid", action="store_true", help="the operating points only")
    ap.add_argument("--no-figures", action="store_true", help="do not write figures.json")
    a = ap.parse_args(argv)
    if a.maps:
        MAPS_JSONS = tuple(a.maps)
    rc = 0
    for cond in a.conditions.split(","):
        corner, supply = cond.strip().split("/")
        tag = f"mvs_{corner}_{supply.replace('.', 'p')}"
        try:
            text, fig = compare(netlist=a.netlist, corner=corner, supply=supply, tag=tag, grid=not a.no_grid)
        except CompareError as e:
            print(f"{corner} {supply} V: no comparison: {e}", file=sys.stderr)
            rc = 1
            continue
        print(text)
        out = a.json if (corner, supply) == (CORNER, SUPPLY) else a.json.with_name(
            f"{a.json.stem}_{corner}_{supply.replace('.', 'p')}.json")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(fig, indent=1) + "\n")
        print(f"wrote {out}")
        committed = a.netlist is None or Path(a.netlist).resolve() == dut.NETLIST.resolve()
        if (committed and not a.no_figures and fig["model_vs_schematic_pct"] is not None and not fig["problems"]):
            from sim.gyrator_core import mc
            vals = {FIGURE_KEY: float(f"{fig['model_vs_schematic_pct']:.6g}")}
            if fig["grid_model_vs_schematic_pct"] is not None:
                vals[GRID_FIGURE_KEY] = float(f"{fig['grid_model_vs_schematic_pct']:.6g}")
            mc.merge_figures(corner, supply, vals)
            print(f"figures.json schematic/{corner}/{supply}: " + ", ".join(f"{k} = {v:.1f} %" for k, v in vals.items()))
        rc = rc or (1 if fig["problems"] else 0)
    return rc


if __name__ == "__main__":
    sys.exit(main())
