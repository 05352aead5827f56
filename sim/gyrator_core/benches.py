"""gyrator_core simulation benches: render the tests/cases/*.spice templates, evaluate the runs.

Used by sim/gyrator_core/run_benches.py (the `figures` step) and tests/test_bench_crosscheck.py.

Benches (tests/cases/, one cell per file; ${...} placeholders filled here):
  zin_ac.spice      1 A AC (0 DC) into `in`, .ac 10 MHz..10 GHz: Leq, Rloss at 100 MHz, Z at 10 and
                    500 MHz, SRF (highest downward zero crossing of Im Z, refined by a second
                    linear sweep around the coarse crossing), Re Z at the SRF
  zin_vdrive.spice  1 V AC voltage drive (AC-coupled by an ideal cap: the port's DC is zin_ac's),
                    port current sensed by a 0 V source: Z = V(in) / I(in) -> Leq, Rloss, SRF
                    (refined as in zin_ac)
  zin_tran.spice    5 uA sine at 100 MHz into `in` (Norton source with RSRC_OHM, DC-blocked),
                    settled for a count of periods; Fourier of V(in) and of the current into `in`
                    -> Z (Leq, Rloss); supply current (core VDD + bias emulation VDDB) averaged
                    over whole periods
  idd_op.spice      operating point: supply current of the core's VDD plus the bias emulation's
                    VDDB (idd_mA), and the core's VDD alone (idd_core_mA, reported)
  bias_emulation.spice  the bias pins' drive (rendered from design + spec yaml), inlined in each bench

Independent methods and the cross-check (crosscheck(); tolerances named below):
  Leq    zin_ac vs zin_vdrive and zin_tran       relative, LEQ_REL_TOL
  Rloss  zin_ac vs zin_vdrive and zin_tran       absolute: |dR| <= RLOSS_ABS_TOL_OHM
                                                 + RLOSS_REL_TOL |Rloss(zin_ac)|
  SRF    zin_ac vs zin_vdrive                    relative, SRF_REL_TOL
  Idd    idd_op vs zin_tran (whole-period mean)  relative, IDD_REL_TOL

Every evaluation fails closed (BenchError) on missing / malformed data, a missing crossing,
an unsettled transient or a non-linear response.
"""
from __future__ import annotations

import math
import re
import string
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import netlist as spnet  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

CELL = "gyrator_core"
CASES = REPO / "tests" / "cases"
SPEC_YAML = REPO / "spec" / f"{CELL}.yaml"
DESIGN_YAML = REPO / "design" / f"{CELL}.yaml"
BENCHES = ("zin_ac", "zin_vdrive", "zin_tran", "idd_op")
TEMPLATE_FILES = tuple(CASES / f"{b}.spice" for b in BENCHES) + (CASES / "bias_emulation.spice",)
# The small-signal transient of the R+C extraction (20k R) takes 8-13 min a run even with KLU:
# ten of them would not fit CI's hour on 2 cores.  It runs at tt / 1.8 V only; at every condition
# of every view zin_vdrive checks Leq, Rloss, SRF and Idd (INDEPENDENT_EVERYWHERE).
TRAN_ONLY_AT = {"pex_rc": (("tt", "1.8"),)}
INDEPENDENT_EVERYWHERE = ("zin_ac", "zin_vdrive", "idd_op")


def benches_for(view: str, corner: str, supply: str) -> tuple[str, ...]:
    """The benches run at one condition of one view."""
    if view in TRAN_ONLY_AT and (corner, supply) not in TRAN_ONLY_AT[view]:
        return tuple(b for b in BENCHES if b != "zin_tran")
    return BENCHES

#: the netlist of each view (schematic: xschem/gen_gyrator_core.py --netlist; pex: make pex)
NETLISTS = {
    "schematic": BUILD / CELL / f"{CELL}.sch.spice",
    "pex_c": BUILD / CELL / f"{CELL}.pex.spice",
    "pex_rc": BUILD / CELL / f"{CELL}.pex_rc.spice",
}

# ---- bench settings (the templates get them from here, the evaluation reads them back) ----
# Matrix solver: KLU.  This ngspice (45) defaults to SPARSE 1.3; on the R+C extraction (~20k R)
# KLU ran zin_ac 3.7x faster (AC part) and zin_tran in 758 s where SPARSE had not finished after
# 1800 s, with the same figures (AC: 3e-7 relative; schematic zin_tran: Leq 4e-6, Rloss 6e-5 ohm).
SOLVER_OPTION = ".option klu"
# ngspice.run's guard against a hung process (never a pass criterion): the R+C transient takes
# about 13 min on a loaded machine, so its guard is far above that
TRAN_HANG_GUARD_S = 4 * 3600.0
# whole decades: ngspice-45 spaces "ac dec" so that it ends exactly on FSTOP, so only a whole
# number of decades keeps 100 MHz (f0) on the grid instead of between two points
AC = dict(NPD=100, FSTART=10e6, FSTOP=10e9)    # points per decade, sweep ends (Hz)
# SRF refinement (zin_ac, zin_vdrive): a linear sweep of SRF_NPTS points over fc/SPAN..fc*SPAN
# around the coarse crossing fc; SPAN covers more than one coarse step (10^(1/NPD) = 1.023)
SRF_REFINE = dict(SPAN=1.03, NPTS=301)
IAC_A = 1.0                                    # zin_ac probe amplitude
VAC_V = 1.0                                    # zin_vdrive drive amplitude
# zin_tran source impedance (Norton).  The bench reaches a steady state only when Z(s) + RSRC has
# no right-half-plane zeros: negative Re Z at a parallel resonance asks RSRC below |Re Z| there,
# negative Re Z at a series resonance asks RSRC above it, and the window moves with the view and
# corner.  50 ohm (a measurement port) settles at every condition the transient runs at
# (TRAN_ONLY_AT); 450 ohm let the schematic at ss and tt, 1.62 V, oscillate, and 50 ohm let the
# R+C netlist at tt 1.62 V oscillate (where the transient no longer runs).
RSRC_OHM = 50.0
CBLK_F = 1e-6                                  # ideal DC-block cap of zin_vdrive and zin_tran
F_EXTRA = (10e6, 500e6)                        # zin_ac: Z also reported here
# 5 uA: at 20 uA the schematic at ss 1.62 V (354 nH, 222 ohm) read Leq 1.5 % and Rloss 2.5 ohm off
# the AC figures with harmonics still under the HD limits; 5 uA gives 0.1 % and 0.17 ohm there
TRAN = dict(IAMP=5e-6,                         # sine amplitude into `in`
            NSETTLE=80,                        # periods before the kept window (counted, not seconds)
            NMEAS=20,                          # kept periods (evaluated); one more is saved before
            PPP=400,                           # max time step = 1/PPP period
            RELTOL=1e-4)
DFT_PPP = 256                                  # uniform samples per period for the Fourier sums
SETTLE_TOL = 2e-3                              # |Z(1st half) - Z(2nd half)| <= tol |Z|, same for Idd
# small-signal check: the fundamental's gain compression is about 3 |V(3 f0)| / |V(f0)| (a3 term);
# the 2nd harmonic does not touch the fundamental to first order and only needs to stay small
HD3_COMPRESSION_TOL = 5e-3                     # 3 |V(3 f0)| <= tol |V(f0)|
HD2_TOL = 5e-2                                 # |V(2 f0)| <= tol |V(f0)|

#: figure names this step writes per view/corner/supply (and removes before each full run)
FIGURES_AC = ("leq_100M_nH", "rloss_100M_ohm", "zmag_100M_ohm", "srf_GHz", "rez_srf_ohm",
              "leq_10M_nH", "rloss_10M_ohm", "leq_500M_nH", "rloss_500M_ohm")
FIGURES_VDRIVE = ("leq_100M_nH_vdrive", "rloss_100M_ohm_vdrive", "srf_GHz_vdrive", "idd_mA_vdrive")
FIGURES_TRAN = ("leq_100M_nH_tran", "rloss_100M_ohm_tran", "idd_mA_tran")
# idd_mA: core VDD + bias emulation VDDB (the spec's figure); idd_core_mA: VDD alone (reported)
FIGURES_OP = ("idd_mA", "idd_core_mA")
BENCH_FIGURES = {"zin_ac": FIGURES_AC, "zin_vdrive": FIGURES_VDRIVE, "zin_tran": FIGURES_TRAN,
                 "idd_op": FIGURES_OP}
MY_FIGURES = FIGURES_AC + FIGURES_VDRIVE + FIGURES_TRAN + FIGURES_OP

# ---- cross-check tolerances (crosscheck(); tests/test_bench_crosscheck.py; the run_benches table)
LEQ_REL_TOL = 0.02          # |Leq(method) - Leq(zin_ac)| <= 2 % of Leq(zin_ac)
SRF_REL_TOL = 0.02          # |SRF(zin_vdrive) - SRF(zin_ac)| <= 2 % of SRF(zin_ac)
IDD_REL_TOL = 0.02          # |Idd(zin_tran) - Idd(idd_op)| <= 2 % of Idd(idd_op)
# Rloss is near zero by design, so a relative rule would ask for no agreement at all near 0 and
# for an impossible one as it crosses 0: |dR| <= RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL |Rloss(zin_ac)|
RLOSS_ABS_TOL_OHM = 0.2
RLOSS_REL_TOL = 0.01


class BenchError(RuntimeError):
    """A bench could not be rendered or its output does not give the figure (fail closed)."""


# ------------------------------------------------------------------------------ inputs
def load_yaml(path: Path) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BenchError(f"cannot read {path}: {e}") from e
    if not isinstance(data, dict):
        raise BenchError(f"{path}: not a mapping")
    return data


def load_inputs() -> tuple[dict, dict]:
    return load_yaml(SPEC_YAML), load_yaml(DESIGN_YAML)


def f0_hz(spec: dict) -> float:
    return float(spec["conditions"]["frequency_MHz"]) * 1e6


def _fmt(x: float) -> str:
    return f"{x:.12g}"


# ------------------------------------------------------------------------------ bias emulation
@dataclass
class Replica:
    pin: str
    block: str                 # mirror_n | mirror_p | level_n | voltage
    values: dict


def _device(design: dict, name: str) -> tuple:
    devs = design.get("devices") or {}
    if name not in devs:
        raise BenchError(f"bench_value names device {name!r}, not in design devices {sorted(devs)}")
    d = devs[name]
    if not (isinstance(d, list) and len(d) == 8):
        raise BenchError(f"design device {name}: expected [model, d, g, s, b, W, L, nf], got {d!r}")
    model, dr, g, s, b, w, l, nf = d
    if not (isinstance(nf, int) and nf >= 1 and w > 0 and l > 0):
        raise BenchError(f"design device {name}: bad W/L/nf {w}/{l}/{nf}")
    return model, dr, g, s, b, float(w), float(l), nf


def _gate_reaches(design: dict, gate: str, pin: str) -> bool:
    """The device gate is the pin, or one resistor of the design joins them (RB1, RB6)."""
    if gate == pin:
        return True
    for a, b, *_ in (design.get("resistors") or {}).values():
        if {a, b} == {gate, pin}:
            return True
    return False


def bias_replicas(spec: dict, design: dict) -> list[Replica]:
    """One Replica per bias pin of the spec, computed from the spec's bench_value and the design."""
    out = []
    for pin, p in spec["pins"].items():
        if not isinstance(p, dict) or p.get("type") != "bias":
            continue
        bv = p.get("bench_value")
        if not isinstance(bv, dict) or "kind" not in bv:
            raise BenchError(f"pin {pin}: bench_value with a kind is required")
        kind = bv["kind"]
        if kind == "voltage":
            if bv.get("unit") != "V":
                raise BenchError(f"pin {pin}: a voltage bench_value needs unit V")
            out.append(Replica(pin, "voltage", dict(PIN=pin, V=_fmt(float(bv["value"])))))
            continue
        if kind not in ("mirror", "level"):
            raise BenchError(f"pin {pin}: unknown bench_value kind {kind!r}")
        model, dr, g, s, b, w, l, nf = _device(design, bv["device"])
        pol = "n" if model.startswith("nfet") else "p" if model.startswith("pfet") else None
        if pol is None:
            raise BenchError(f"pin {pin}: device {bv['device']} model {model} is not a fet")
        if not _gate_reaches(design, g, pin):
            raise BenchError(f"pin {pin}: the gate of {bv['device']} ({g}) is not driven from {pin}")
        itot = float(bv["current"])
        if not itot > 0:
            raise BenchError(f"pin {pin}: bench_value current must be > 0")
        vals = dict(PIN=pin, DEV=bv["device"], MODEL=model, WTOT=_fmt(w), L=_fmt(l), NF=str(nf),
                    W=_fmt(w / nf), ITOT=_fmt(itot), I=_fmt(itot / nf))
        if kind == "mirror":
            if bv.get("unit") != "A":
                raise BenchError(f"pin {pin}: a mirror bench_value needs unit A")
            rail = "vss" if pol == "n" else "vdd"
            if s != rail:
                raise BenchError(f"pin {pin}: mirror device {bv['device']} has its source on {s}, not {rail}")
            vals["BODY"] = rail if b == s else b
            block = f"mirror_{pol}"
        else:
            if pol != "n":
                raise BenchError(f"pin {pin}: a level bench_value is written for an NMOS device only")
            if g != pin:
                raise BenchError(f"pin {pin}: level device {bv['device']} gate {g} is not {pin}")
            vals["V1"] = _fmt(float(bv["v1"]))
            vals["BODY"] = f"{pin}_lvl" if b == s else b
            block = "level_n"
        if vals["BODY"] not in ("vss", "vdd", f"{pin}_lvl"):
            raise BenchError(f"pin {pin}: body net {b} of {bv['device']} has no bench equivalent")
        out.append(Replica(pin, block, vals))
    if not out:
        raise BenchError("spec has no bias pins")
    return out


def _template(text: str, values: dict, what: str) -> str:
    try:
        out = string.Template(text).substitute(values)
    except (KeyError, ValueError) as e:
        raise BenchError(f"{what}: placeholder not filled: {e}") from e
    if "${" in out:
        raise BenchError(f"{what}: unfilled placeholder left")
    return out


_BLOCK_RE = re.compile(r"^\*@block (\w+)\n(.*?)^\*@endblock\n?", re.S | re.M)


def render_bias_emulation(spec: dict, design: dict) -> str:
    text = (CASES / "bias_emulation.spice").read_text()
    blocks = {m.group(1): m.group(2) for m in _BLOCK_RE.finditer(text)}
    head = _BLOCK_RE.sub("", text).rstrip("*\n") + "\n"
    reps = bias_replicas(spec, design)
    body = []
    for r in reps:
        if r.block not in blocks:
            raise BenchError(f"bias_emulation.spice has no block {r.block!r}")
        body.append(_template(blocks[r.block], r.values, f"bias block {r.block} ({r.pin})").rstrip("\n"))
    ports = "vdd vss " + " ".join(r.pin for r in reps)
    return _template(head, dict(PORTS=ports, BLOCKS="\n".join(body)), "bias_emulation.spice")


def bias_line(spec: dict, design: dict) -> str:
    pins = [r.pin for r in bias_replicas(spec, design)]
    return f"XBIAS vddb 0 {' '.join(pins)} biasemu"


# ------------------------------------------------------------------------------ the DUT
def dut_ports(netlist_path: Path, design: dict) -> tuple[str, list[str]]:
    """(subckt name as written, its ports in the netlist's own order); checks them against the design."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"netlist {netlist_path} does not exist")
    try:
        blocks = spnet.read_subckts(netlist_path)
    except ValueError as e:
        raise BenchError(f"{netlist_path}: unparsable: {e}") from e
    sub = spnet.find(blocks, CELL)
    if sub is None:
        raise BenchError(f"{netlist_path}: no .subckt {CELL}")
    ports = sub.ports
    want = {p.lower() for p in design["pins"]}
    have = [p.lower() for p in ports]
    if sorted(have) != sorted(want):
        raise BenchError(f"{netlist_path}: .subckt {sub.name} ports {ports} differ from the design pins "
                         f"{design['pins']}")
    if not sub.lines:
        raise BenchError(f"{netlist_path}: .subckt {sub.name} is empty")
    check_fresh(netlist_path, sub, design)
    return sub.name, ports


_PARAM_RE = re.compile(r"\b(W|L|nf)\s*=\s*([0-9.eE+-]+)(?=\s|$)", re.IGNORECASE)


def check_fresh(netlist_path: Path, sub: spnet.Subckt, design: dict) -> None:
    """The bias replicas are sized from design/gyrator_core.yaml: a netlist older than the yaml,
    or whose named replica devices (XM1, XM6, ... in a schematic netlist) differ from it in
    W / L / nf, would be biased for another design.  Extracted netlists name devices X0, X1...;
    for them only the date is checked."""
    if Path(netlist_path).stat().st_mtime < DESIGN_YAML.stat().st_mtime:
        raise BenchError(f"{netlist_path} is older than {DESIGN_YAML.name}: stale netlist "
                         "(make netlist / make gds pex)")
    devs = design.get("devices") or {}
    for ln in sub.elements("X"):
        name = ln.split()[0][1:]
        if name not in devs:
            continue
        got = {k.lower(): float(v) for k, v in _PARAM_RE.findall(ln)}
        _, _, _, _, _, w, l, nf = devs[name]
        want = {"w": float(w), "l": float(l), "nf": float(nf)}
        if any(k not in got or abs(got[k] - want[k]) > 1e-9 * max(1.0, want[k]) for k in want):
            raise BenchError(f"{netlist_path}: X{name} has {got}, design/gyrator_core.yaml says {want}: "
                             "stale netlist (make netlist)")


def dut_line(name: str, ports: list[str]) -> str:
    nets = ["0" if p.lower() == "vss" else p.lower() for p in ports]
    return f"XDUT {' '.join(nets)} {name}"


# ------------------------------------------------------------------------------ decks
#: wrdata files each bench writes {file: vectors}; the AC benches write the coarse sweep and then
#: the refined sweep around the SRF
WRDATA_FILES = {
    "zin_ac": {"zin_ac.txt": ["v(in)"], "zin_ac_srf.txt": ["v(in)"]},
    "zin_vdrive": {"zin_vdrive.txt": ["v(in)", "i(vsns)"], "zin_vdrive_srf.txt": ["v(in)", "i(vsns)"]},
    "zin_tran": {"zin_tran.txt": ["v(in)", "i(vsns)", "i(vdd)", "i(vddb)"]},
}
#: printed scalars each bench must give
EXPECT = {"zin_ac": ["fsrf_coarse"], "zin_vdrive": ["fsrf_coarse", "idd_vdrive_a"], "zin_tran": [],
          "idd_op": ["idd_a", "idd_core_a"]}


def tran_times(f0: float) -> dict:
    T = 1.0 / f0
    n0, nm, ppp = TRAN["NSETTLE"], TRAN["NMEAS"], TRAN["PPP"]
    # one extra period is saved before the kept window, so the window never starts on the
    # first saved point
    return dict(T=T, TSTART=(n0 - 1) * T, WSTART=n0 * T, TSTOP=(n0 + nm) * T, TSTEP=T / ppp, TMAX=T / ppp)


def common_values(*, spec: dict, design: dict, corner: str, supply: str, netlist_path: Path) -> dict:
    """The placeholders every bench template shares: models, temperature, solver, supplies, the DUT
    and the bias emulation."""
    cond = spec["conditions"]
    lib_section = (cond.get("model_lib") or {}).get(corner, corner)
    name, ports = dut_ports(netlist_path, design)
    return dict(
        LIB=ngspice.lib_line(lib_section),
        TEMP=_fmt(float(cond["temperature_C"])),
        SOLVER_OPTION=SOLVER_OPTION,
        VDD=_fmt(float(supply)),
        DUT_INCLUDE=f".include {Path(netlist_path).resolve()}",
        DUT_LINE=dut_line(name, ports),
        BIAS_EMULATION=render_bias_emulation(spec, design).rstrip("\n"),
        BIAS_LINE=bias_line(spec, design),
    )


def render_bench(bench: str, *, spec: dict, design: dict, corner: str, supply: str,
                 netlist_path: Path) -> str:
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench!r}")
    f0 = f0_hz(spec)
    vals = dict(
        **common_values(spec=spec, design=design, corner=corner, supply=supply, netlist_path=netlist_path),
        NPD=str(AC["NPD"]), FSTART=_fmt(AC["FSTART"]), FSTOP=_fmt(AC["FSTOP"]),
        SRF_SPAN=_fmt(SRF_REFINE["SPAN"]), SRF_NPTS=str(SRF_REFINE["NPTS"]),
        IAC=_fmt(IAC_A), VAC=_fmt(VAC_V), RSRC=_fmt(RSRC_OHM), CBLK=_fmt(CBLK_F),
    )
    if bench == "zin_tran":
        tt = tran_times(f0)
        vals.update(IAMP=_fmt(TRAN["IAMP"]), F0=_fmt(f0), NSETTLE=str(TRAN["NSETTLE"]),
                    NMEAS=str(TRAN["NMEAS"]), PPP=str(TRAN["PPP"]), RELTOL=_fmt(TRAN["RELTOL"]),
                    TSTEP=_fmt(tt["TSTEP"]), TSTOP=_fmt(tt["TSTOP"]), TSTART=_fmt(tt["TSTART"]),
                    TMAX=_fmt(tt["TMAX"]))
    if bench == "idd_op":
        nodes = ["v(in)"] + [f"v({r.pin})" for r in bias_replicas(spec, design)]
        vals["PRINT_NODES"] = "\n".join(f"print {n}" for n in nodes)
    else:
        lines = [ngspice.wrdata_lines(fn, vecs).rstrip("\n") for fn, vecs in WRDATA_FILES[bench].items()]
        vals["WRDATA"] = lines[0]
        if len(lines) > 1:
            vals["WRDATA_SRF"] = lines[1]
    return _template((CASES / f"{bench}.spice").read_text(), vals, f"{bench}.spice")


def run_kwargs(bench: str) -> dict:
    kw = dict(expect=list(EXPECT[bench]), expect_files=list(WRDATA_FILES.get(bench, {})))
    if bench == "zin_tran":
        kw["timeout_s"] = TRAN_HANG_GUARD_S
    return kw


# ------------------------------------------------------------------------------ evaluation
def z_at(f: np.ndarray, z: np.ndarray, f0: float) -> complex:
    """Z at f0: the sweep point when f0 is on the grid, else linear in log f (re and im apart)."""
    f = np.asarray(f, float)
    if not (np.all(np.diff(f) > 0)):
        raise BenchError("frequency axis is not increasing")
    if not (f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9)):
        raise BenchError(f"{f0:g} Hz is outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) <= 1e-9 * f0:
        return complex(z[k])
    lf = np.log(f)
    return complex(np.interp(math.log(f0), lf, z.real), np.interp(math.log(f0), lf, z.imag))


def srf_hz(f: np.ndarray, z: np.ndarray) -> float:
    """The HIGHEST frequency where Im Z crosses zero going DOWN (inductive -> capacitive).

    Interpolated linearly in log f between the two sweep points around the crossing.
    Raises BenchError when Im Z never goes from > 0 to <= 0 inside the sweep."""
    f = np.asarray(f, float)
    im = np.asarray(z).imag
    idx = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    if idx.size == 0:
        raise BenchError(f"Im Z has no inductive -> capacitive crossing in {f[0]:g}..{f[-1]:g} Hz "
                         "(no SRF inside the sweep)")
    i = int(idx[-1])
    x = im[i] / (im[i] - im[i + 1])
    return float(math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i]))))


def leq_nH(z: complex, f: float) -> float:
    return z.imag / (2 * math.pi * f) * 1e9


def _check_sweep(f: np.ndarray, what: str) -> None:
    if len(f) < 10 or f[0] > AC["FSTART"] * (1 + 1e-6) or f[-1] < AC["FSTOP"] * (1 - 1e-6):
        raise BenchError(f"{what}: sweep {f[0]:g}..{f[-1]:g} Hz does not cover "
                         f"{AC['FSTART']:g}..{AC['FSTOP']:g} Hz")


def z_of_table(table: ngspice.Table, bench: str) -> tuple[np.ndarray, np.ndarray]:
    """(f, Z) of one wrdata table of an AC bench: zin_ac Z = V(in) / IAC; zin_vdrive Z = V(in) / i(vsns)."""
    f = np.real(table.col("frequency"))
    v = table.col("v(in)")
    if not np.iscomplexobj(v):
        raise BenchError(f"{bench}: v(in) is not complex (not an AC run?)")
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"{bench}: frequency axis is not increasing")
    if bench == "zin_ac":
        return f, v / IAC_A
    if bench == "zin_vdrive":
        i = table.col("i(vsns)")
        if not np.iscomplexobj(i):
            raise BenchError(f"{bench}: i(vsns) is not complex (not an AC run?)")
        if np.any(np.abs(i) < 1e-15 * VAC_V):
            raise BenchError(f"{bench}: no current enters the port somewhere in the sweep (open port)")
        return f, v / i
    raise BenchError(f"{bench} is not an AC bench")


def srf_refined_hz(coarse: tuple[np.ndarray, np.ndarray], fine: tuple[np.ndarray, np.ndarray],
                   what: str) -> float:
    """The SRF from the refined sweep.  The highest downward crossing of the coarse sweep lies
    between two of its points (fa, fb); the refined sweep must cover [fa, fb] and have a downward
    crossing inside it (the highest one is taken).  Anything else fails closed."""
    fc, zc = coarse
    ff, zf = fine
    srf_hz(fc, zc)                                         # raises when the coarse sweep has none
    im = np.asarray(zc).imag
    i = int(np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0][-1])
    fa, fb = fc[i], fc[i + 1]
    if not (ff[0] <= fa * (1 + 1e-9) and ff[-1] >= fb * (1 - 1e-9)):
        raise BenchError(f"{what}: the refined sweep {ff[0]:g}..{ff[-1]:g} Hz does not cover the coarse "
                         f"crossing {fa:g}..{fb:g} Hz")
    imf = np.asarray(zf).imag
    down = np.nonzero((imf[:-1] > 0) & (imf[1:] <= 0))[0]
    inside = [k for k in down if ff[k + 1] >= fa * (1 - 1e-9) and ff[k] <= fb * (1 + 1e-9)]
    if not inside:
        raise BenchError(f"{what}: the refined sweep has no downward crossing of Im Z in {fa:g}..{fb:g} Hz")
    k = inside[-1]
    return srf_hz(ff[k:k + 2], zf[k:k + 2])


def ac_sweeps(result: ngspice.Result, bench: str) -> tuple[tuple, tuple]:
    """(coarse, refined) (f, Z) sweeps of an AC bench's run."""
    coarse_file, fine_file = WRDATA_FILES[bench]
    coarse = z_of_table(result.wrdata(coarse_file), bench)
    _check_sweep(coarse[0], bench)
    return coarse, z_of_table(result.wrdata(fine_file), bench)


def eval_ac(coarse: tuple, fine: tuple, f0: float) -> dict:
    f, z = coarse
    z0 = z_at(f, z, f0)
    srf = srf_refined_hz(coarse, fine, "zin_ac")
    # Re Z at the SRF: the parallel resonance's resistance.  Negative = negative conductance at
    # resonance, i.e. the port is (very likely) unstable when left open / driven by a current
    # source (a right-half-plane pole pair near the SRF).  Reported as an indicator.
    out = {"leq_100M_nH": leq_nH(z0, f0), "rloss_100M_ohm": z0.real, "zmag_100M_ohm": abs(z0),
           "srf_GHz": srf / 1e9, "rez_srf_ohm": z_at(*fine, srf).real}
    for fx in F_EXTRA:
        zx = z_at(f, z, fx)
        tag = f"{fx / 1e6:g}M"
        out[f"leq_{tag}_nH"] = leq_nH(zx, fx)
        out[f"rloss_{tag}_ohm"] = zx.real
    return out


def eval_vdrive(coarse: tuple, fine: tuple, f0: float, measures: dict) -> dict:
    z0 = z_at(*coarse, f0)
    if "idd_vdrive_a" not in measures:
        raise BenchError("zin_vdrive: idd_vdrive_a missing")
    return {"leq_100M_nH_vdrive": leq_nH(z0, f0), "rloss_100M_ohm_vdrive": z0.real,
            "srf_GHz_vdrive": srf_refined_hz(coarse, fine, "zin_vdrive") / 1e9,
            "idd_mA_vdrive": measures["idd_vdrive_a"] * 1e3}


def fourier(t: np.ndarray, x: np.ndarray, f: float) -> complex:
    """Complex amplitude of x at f on a uniform grid of whole periods: x ~ Re(X e^{j w t})."""
    n = len(t)
    return complex(2.0 / n * np.sum(x * np.exp(-1j * 2 * np.pi * f * t)))


def whole_period_grid(t0: float, nper: int, T: float) -> np.ndarray:
    return t0 + np.arange(nper * DFT_PPP) * (T / DFT_PPP)


def eval_tran(table: ngspice.Table, f0: float) -> dict:
    tt = tran_times(f0)
    T = tt["T"]
    t = table.col("time")
    if np.any(np.diff(t) <= 0):
        raise BenchError("zin_tran: time axis is not increasing")
    if t[0] > tt["WSTART"] - 0.5 * T or t[-1] < tt["TSTOP"] * (1 - 1e-9):
        raise BenchError(f"zin_tran: saved time {t[0]:g}..{t[-1]:g} s does not cover the kept window "
                         f"{tt['WSTART']:g}..{tt['TSTOP']:g} s")
    if np.max(np.diff(t)) > T / TRAN["PPP"] * 1.01:
        raise BenchError(f"zin_tran: a time step exceeds 1/{TRAN['PPP']} period")
    nm = TRAN["NMEAS"]
    g = whole_period_grid(tt["WSTART"], nm, T)
    v = np.interp(g, t, table.col("v(in)"))
    i = np.interp(g, t, table.col("i(vsns)"))
    # the supply current: the core's VDD and the bias emulation's VDDB (idd_op counts both)
    idd = -np.interp(g, t, table.col("i(vdd)") + table.col("i(vddb)"))
    V, I = fourier(g, v, f0), fourier(g, i, f0)
    if not abs(I) > 1e-3 * TRAN["IAMP"]:
        raise BenchError(f"zin_tran: current into `in` at f0 is {abs(I):g} A (source {TRAN['IAMP']:g} A)")
    z = V / I
    # settling: the two halves of the kept window must give the same Z
    h = nm // 2 * DFT_PPP
    z1 = fourier(g[:h], v[:h], f0) / fourier(g[:h], i[:h], f0)
    z2 = fourier(g[h:], v[h:], f0) / fourier(g[h:], i[h:], f0)
    # ... and the same mean supply current (a core that oscillates or relaxes moves both)
    idd1, idd2 = float(np.mean(idd[:h])), float(np.mean(idd[h:]))
    if abs(z1 - z2) > SETTLE_TOL * abs(z) or abs(idd1 - idd2) > SETTLE_TOL * abs(np.mean(idd)):
        raise BenchError(f"zin_tran: not settled after {TRAN['NSETTLE']} periods: Z = {z1:.5g} then "
                         f"{z2:.5g} ohm, supply current {idd1 * 1e3:.5g} then {idd2 * 1e3:.5g} mA "
                         f"(tolerance {SETTLE_TOL:g} of each; an unstable core never settles)")
    hd2 = abs(fourier(g, v, 2 * f0)) / abs(V)
    hd3 = abs(fourier(g, v, 3 * f0)) / abs(V)
    if hd2 > HD2_TOL or 3 * hd3 > HD3_COMPRESSION_TOL:
        raise BenchError(f"zin_tran: not small-signal: HD2 = {hd2:.3g} (limit {HD2_TOL:g}), 3 x HD3 = "
                         f"{3 * hd3:.3g} (limit {HD3_COMPRESSION_TOL:g})")
    return {"leq_100M_nH_tran": leq_nH(z, f0), "rloss_100M_ohm_tran": z.real,
            "idd_mA_tran": float(np.mean(idd)) * 1e3}


def eval_op(measures: dict) -> dict:
    for k in EXPECT["idd_op"]:
        if k not in measures:
            raise BenchError(f"idd_op: {k} missing")
    return {"idd_mA": measures["idd_a"] * 1e3, "idd_core_mA": measures["idd_core_a"] * 1e3}


def evaluate(bench: str, result: ngspice.Result, spec: dict) -> dict:
    f0 = f0_hz(spec)
    if bench == "zin_ac":
        return eval_ac(*ac_sweeps(result, bench), f0)
    if bench == "zin_vdrive":
        return eval_vdrive(*ac_sweeps(result, bench), f0, result.measures)
    if bench == "zin_tran":
        return eval_tran(result.wrdata("zin_tran.txt"), f0)
    if bench == "idd_op":
        return eval_op(result.measures)
    raise BenchError(f"unknown bench {bench!r}")


# ------------------------------------------------------------------------------ cross-check
@dataclass(frozen=True)
class Check:
    """One figure against its independent method."""
    name: str           # e.g. leq_vdrive
    main: str           # the figure (zin_ac / idd_op)
    method: str         # the same quantity by the independent method
    rule: str           # "rel": |d| <= tol |main|;  "rloss": |d| <= RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL |main|
    tol: float = 0.0    # the relative tolerance of a "rel" rule


CHECKS = (
    Check("idd_vdrive", "idd_mA", "idd_mA_vdrive", "rel", IDD_REL_TOL),
    Check("leq_vdrive", "leq_100M_nH", "leq_100M_nH_vdrive", "rel", LEQ_REL_TOL),
    Check("leq_tran", "leq_100M_nH", "leq_100M_nH_tran", "rel", LEQ_REL_TOL),
    Check("rloss_vdrive", "rloss_100M_ohm", "rloss_100M_ohm_vdrive", "rloss"),
    Check("rloss_tran", "rloss_100M_ohm", "rloss_100M_ohm_tran", "rloss"),
    Check("srf_vdrive", "srf_GHz", "srf_GHz_vdrive", "rel", SRF_REL_TOL),
    Check("idd_tran", "idd_mA", "idd_mA_tran", "rel", IDD_REL_TOL),
)


def deviation(check: Check, figs: dict) -> tuple[float, float]:
    """(deviation, limit) of one check: relative (fraction of the main figure) for a "rel" rule,
    in ohm for Rloss."""
    main, other = figs[check.main], figs[check.method]
    if check.rule == "rloss":
        return abs(other - main), RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL * abs(main)
    if check.rule == "rel":
        return (abs(other - main) / abs(main) if main != 0 else math.inf), check.tol
    raise BenchError(f"check {check.name}: unknown rule {check.rule!r}")


def _bench_of(figure: str) -> str:
    return next(b for b, names in BENCH_FIGURES.items() if figure in names)


def checks_for(benches: tuple[str, ...] = BENCHES) -> tuple[Check, ...]:
    """The checks whose two figures come from benches that ran."""
    return tuple(c for c in CHECKS if _bench_of(c.main) in benches and _bench_of(c.method) in benches)


def deviations(figs: dict, benches: tuple[str, ...] = BENCHES) -> dict[str, tuple[float, float]]:
    """{check name: (deviation, limit)} over the checks of the benches run (KeyError when a figure
    is missing)."""
    return {c.name: deviation(c, figs) for c in checks_for(benches)}


def crosscheck(figs: dict, benches: tuple[str, ...] = BENCHES) -> list[str]:
    """Failures of the cross-check (empty list = every figure agrees with its independent method).
    `benches`: the benches run at this condition (benches_for); each of their figures must be there."""
    if not set(INDEPENDENT_EVERYWHERE) <= set(benches):
        return [f"the benches {sorted(benches)} lack {sorted(set(INDEPENDENT_EVERYWHERE) - set(benches))}: "
                "a figure would go unchecked"]
    want = [k for b in benches for k in BENCH_FIGURES[b]]
    missing = [k for k in want if k not in figs or figs[k] is None
               or not math.isfinite(figs[k])]
    if missing:
        return [f"missing or non-finite figures: {missing}"]
    unit = {"rel": "", "rloss": " ohm"}
    out = []
    for c in checks_for(benches):
        dev, lim = deviation(c, figs)
        if not dev <= lim:
            out.append(f"{c.name}: {c.method} = {figs[c.method]:.6g} vs {c.main} = {figs[c.main]:.6g}: "
                       f"deviation {dev:.4g}{unit[c.rule]} > limit {lim:.4g}{unit[c.rule]}")
    return out
