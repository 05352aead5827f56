"""Small-signal model of the committed gyrator core: every FET of the design stamped at its operating point.

What it is: the nodal matrices Y(s) = G + s C of the linearised core and its bench bias emulation, built
from the design's device list (design/gyrator_core.yaml through pgflow.design: [model, d, g, s, b, W_total, L,
nf] per FET, MiM capacitors and xhigh_po resistors by value), so that it follows the committed sizes and nets.
Every FET is stamped with gm, gds, gmb (when its body is not its source), its charge matrix (Cgg, Cgd, Cdg,
Cdd) and its drain/source junctions; C1 and C2 are the point's values.  It answers, at a corner and supply, for
given C1, C2, trim and band:

- Zin(s) = [Y(s)^-1]_(in,in) (port driven by a current, open): Leq and Rloss at 100 MHz;
- the poles (generalised eigenvalues of (-G, C)), open port and into 50 ohm, and the residues of Zin;
- the floating-capacitor mode, two ways that must agree on the model (tests): `mode_pole`, the pole that
  sits at s = 0 in the ideal matched network followed by homotopy as the mismatch and the parasitics are
  switched on (through the poles seen at the port: on its way it crosses the origin, where a node the port does
  not see may have a pole of its own), and `mode_dominant`, the pole of 1-200 MHz whose term dominates Zin at DC -- the rule also
  applied to the schematic's fitted poles (analysis/core_model_vs_schematic.py);
- the DC loop gain of the loop v1 -> v4 -> v3 -> v1 in the mid-band picture (`loop_gain_dc`).

Sizing by gm/ID -- what is COMPUTED (`hand_op`, a hand calculation with the committed tables):
- bias: spec/gyrator_core.yaml pins.*.bench_value (the vbn1 mirror of M1, the vbn6 mirror of M6, the vbp
  mirror of MP2, the vb2 level V1, the vg3 voltage), rendered by the bench the same way
  (sim/gyrator_core/dut.py bias_replicas): each mirror's reference is a one-finger diode replica at
  current/nf, so its VGS comes from the table at VDS = VGS;
- currents and node levels by KCL, each core FET carrying what its VGS gives at its own VDS (`ids`: the
  VDS-axis tables devices/gmid_<cell>_vds.csv at the FET's own finger width and finger count, gmid.ids_vds, behind
  the netlist's extra diffusion resistance, `extra_series_r`):
      M1 (gate g1 = VGS of its replica, drain v1) = M2 (gate vb2 = V1 + VGS of its replica, source v1): v1;
      MP2 (VSG of its replica, drain v2) - M2 = M3 (KCL at v2), v2 = vg3 + VSG3;
      M6 (gate g6, drain v4) = M9, M5 = M9 + the trim device's current (MTN sinks for trim > 0, MTP feeds for
      trim < 0: each mirrors a one-finger diode replica at |trim|/nf, at its own VDS), v3 = VDD - VGS5;
      MPI (VSG of the vbp replica, drain in) [+ MPIB in band 2 of the study-B core: gate vbp, source pswn =
      VDD - VDS(MPSW), MPSW in triode at VSG = VDD] - I(RT9) = M4 (KCL at the port); M7 = M4 [+ MPIB in band 2 of
      the study-C core: drain e, gate vbpb = VDD - VSG of the diode MRB at the ibb sink's current; the sink pin
      ibb where the band switch MSWB (gate VDD, body vss) carries that current at VGS = VDD - ibb, VDS = vbpb - ibb,
      VSB = ibb], v4 = VGS7,
      e = v2 - VGS4,
      g9 = v4 + VGS9 = V(in) RU9/(RT9+RU9) + VDD RT9/(RT9+RU9) (the port divider);
  HAND_OP_ITER fixed-point sweeps;
- per FET, at its hand |VGS| and |VDS| (the node voltages of that operating point) the VDS-axis table gives
  gm, gds and the 3-terminal charge matrix (Cgg, Cgd, Cdg, Cdd with the source and body as one terminal: VSB 0,
  every nfet body of the core is tied to its source), stamped as a full capacitance matrix (the transcapacitance
  Cdg - Cgd kept); a MOS capacitor (d = s = b) takes the |VDS| = 0.9 V table's Cgg/W at its |VGS| at the longest
  table L, scaled by L.

What is ASSUMED (each a known error source; analysis/core_model_vs_schematic.py stamps the schematic's own
terminal admittances into the same network as the check of the structure: within 0.3 % at tt 1.8 V):
- the tables' interpolation (bicubic splines over |VDS| x |VGS|, linear in 1 - 1/nf between the nf 1 and nf 16
  blocks at ss/ff; tests/test_gmid_table.py checks ID and gm within 1 %, gds within 3 % against ngspice between
  grid points); a FET whose (L, finger W) is not a block falls back to the W = 5 um blocks (L between two) or to the
  |VDS| = 0.9 V tables (the kit's bins: 4 and 5 um fingers differ by ~3 % in ID at low VDS);
- the quasi-static charge model (no non-quasi-static delay); pfets: no VSB table, so no gmb (only MPIB has its
  body off its source, by VDS(MPSW) ~ 0.02-0.05 V in band 2 of the study-B core); the study-C band switch MSWB (a
  regular nfet, source ibb ~0.8 V above its body): its VSB = 0 table at VGS - dVth, dVth = gamma (sqrt(2 phi + VSB)
  - sqrt(2 phi)), gamma from the table's vth at VSB 0 and 0.3 V, 2 phi = 0.8 V assumed (tt 1.8 V band 2: ibb 0.805
  V, VDS 0.236 V against the schematic's 0.802 V, 0.240 V); it carries the 50 uA reference only, no signal;
- an off FET: GDS_OFF_S (1e-12 S) drain-source; the study-C core's vbpb in band 1 (MRB and MSWB off) is held
  by that and MCBB (~10 pF), a pole near the origin (the schematic's MRB at its pA leakage: ~2 nS, also a pole
  within ~1e3 rad/s) that the port does not see (|r/p| ~1e-17 of the mode's);
- drain/source junctions with the xschem symbol's diffusion geometry (AD = int((nf+1)/2) W/nf 0.29 um,
  PD = 2 int((nf+1)/2) (W/nf + 0.29) um; the gate edge W at CJSWG, the rest of PD at CJSWS), tt card
  values at every corner, at the hand-computed reverse bias; a junction whose two sides are one net is
  dropped (body = source), the drain junction of such a FET is a drain-source capacitance;
- an off FET keeps CGDO W on each side and the |VDS| = 0.9 V table's Cgg/W at |VGS| = 0.2 V as gate-body
  capacitance; MPSW below the table's lowest |VDS| (0.1 V): ID = a VDS + b VDS^2 through the origin (gmid);
- no well junctions (p-well / deep n-well), no MIM bottom plate or series resistance, no wiring: the
  schematic has none of them either; each xhigh_po resistor carries the kit model's poly-to-substrate
  capacitance at its ends (`xhpo_end_cap`, ~0.3-0.9 fF: on the gate nodes g1, g3, g9 it is measurable);
- the bench: each bias pin is its diode-connected one-finger replica at the reference current (the tables
  again, VDS = VGS) with the bench's bypass capacitor; ideal sources (VDD, VDDB, vg3, the vb2 level, the band
  pin) are AC ground.

Run: python analysis/core_model.py  (prints the hand operating point, devices, node caps, the known answer
and a C1 x C2 table; `--corner`, `--vdd`, `--trim-uA`); analysis/sizing_core.py writes the sizing report.
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import scipy.linalg
import yaml

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from devices import gmid  # noqa: E402
VSB_TABLE = 0.3              # V: the body-bias step of the nfet gm/ID tables (devices/, VSB 0 and 0.3 V)
from pgflow import design as pdesign  # noqa: E402

F_HZ = 100e6
R_PORT_OHM = 50.0
PORT = "in"
GROUND_NETS = ("0", "vss", "gnd")
CELL = "gyrator_core"
DESIGN_YAML = REPO / "design" / f"{CELL}.yaml"
SPEC_YAML = REPO / "spec" / f"{CELL}.yaml"

# kit model cards, tt (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__<dev>__tt.pm3.spice; the same in every bin)
CARDS = {
    "nfet": dict(cgdo=0.2449e-15, cj=1.3397e-15, mj=0.44, pb=0.729, cjsw=0.03674e-15, mjsw=0.0009, pbsw=0.2,
                 cjswg=0.2382e-15, mjswg=0.8, pbswg=0.9558),
    "nfet_lvt": dict(cgdo=0.2393e-15, cj=1.2095e-15, mj=0.42197, pb=0.7477, cjsw=0.03230e-15, mjsw=0.001,
                     pbsw=0.1, cjswg=0.1795e-15, mjswg=0.8, pbswg=0.79644),
    "pfet": dict(cgdo=0.05249e-15, cj=0.7380e-15, mj=0.34629, pb=0.6587, cjsw=0.09889e-15, mjsw=0.29781,
                 pbsw=0.7418, cjswg=0.2392e-15, mjswg=0.9274, pbswg=1.4338),
    "pfet_lvt": dict(cgdo=0.0200e-15, cj=0.7654e-15, mj=0.3362, pb=0.6587, cjsw=0.09160e-15, mjsw=0.2659,
                     pbsw=0.7418, cjswg=0.2392e-15, mjswg=0.9274, pbswg=1.4338),
}
DIFF_LEN_UM = 0.29           # xschem sky130 symbol default (ad/pd formulas)
V_FWD_CLIP = -0.1            # a junction's reverse bias is not taken below this (V)
GDS_OFF_S = 1e-12            # an off FET's drain-source conductance (ngspice's gmin)


# ============================================================================= the design
@dataclass(frozen=True)
class Fet:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    W: float         # um, total
    L: float         # um
    nf: int

    @property
    def dev(self) -> str:
        return gmid.device_key(self.model)

    @property
    def pmos(self) -> bool:
        return self.dev.startswith("pfet")


@dataclass(frozen=True)
class Passive:
    name: str
    kind: str        # "C" or "R"
    a: str
    b: str
    value: float     # F or ohm
    cpar: float = 0.0  # a resistor's parasitic capacitance to the substrate (AC ground) at EACH end (F)


@dataclass(frozen=True)
class Core:
    fets: tuple
    passives: tuple
    pins: tuple
    source: str      # where it was read from

    def fet(self, name: str) -> Fet:
        for f in self.fets:
            if f.name == name:
                return f
        raise KeyError(f"{self.source}: no FET {name}")

    def has(self, name: str) -> bool:
        return any(f.name == name for f in self.fets)

    def passive(self, name: str) -> Passive:
        for p in self.passives:
            if p.name == name:
                return p
        raise KeyError(f"{self.source}: no passive {name}")


@dataclass(frozen=True)
class Bias:
    """The bench's bias (spec pins.*.bench_value): currents of the mirrored core devices, levels."""
    I1: float          # vbn1 mirror: M1
    I6: float          # vbn6 mirror: M6
    IMP2: float        # vbp mirror: MP2
    V1: float          # vb2 level: v1
    VG3: float         # vg3: M3's gate reference
    source: str = ""
    I_band: float = 0.0  # a band-2 reference sink (pin ibb: MRB's current through MSWB), 0 without one


@dataclass(frozen=True)
class Bench:
    """Bench side of the linearised network: replicas (pin, core device, source net), bypass caps."""
    replicas: tuple    # (pin, device, source net); a trim replica's current is the trim, else the device's
    caps: tuple        # (a, b, F)
    res: tuple         # (a, b, ohm)
    ac_ground: tuple   # nets held by ideal sources
    source: str = ""


def _passives_from_design(d) -> list[Passive]:
    """MiM capacitors at the value of their drawn W x L (a parameter's value as given), xhigh_po resistors
    at the kit-model R of their drawn L (pgflow.design's own equations)."""
    out = []
    for n, c in d.caps.items():
        val = c.value if c.param is not None else pdesign.mim_cap(c.w, c.l)
        out.append(Passive(n, "C", c.top, c.bottom, float(val)))
    for n, r in d.res.items():
        model = getattr(r, "model", None)
        if model is not None and hasattr(pdesign, "res_ohm"):
            # the kit resistor of the design's model (xhigh_po or high_po, fixed widths): both carry the same
            # cap_p2ps at each end (combined models_resistors.spice)
            out.append(Passive(n, "R", r.a, r.b, float(pdesign.res_ohm(model, r.l)), xhpo_end_cap(r.l, r.w)))
        else:
            out.append(Passive(n, "R", r.a, r.b, float(pdesign.xhpo_ohm(r.l)), xhpo_end_cap(r.l)))
    return out


# res_xhigh_po's poly-to-substrate capacitance (combined models: models_resistors.spice sky130_fd_pr__res_xhigh_po,
# one sky130_fd_pr__model__parasitic__cap_p2ps of w = weff, l = L + 2.08 um, m = 0.5 at each end;
# models_capacitors.spice: c = l w crpf_precision 1e-12, crpf_precision = 1.06e-4, sw_fox_poly_cap = 1 at tt)
XHPO_CPF_F_PER_UM2 = 1.06e-16
XHPO_END_DL_UM = 2.08


def xhpo_end_cap(l_um: float, w_um: float = pdesign.XHPO_W) -> float:
    weff = w_um - 0.056
    return 0.5 * weff * (l_um + XHPO_END_DL_UM) * XHPO_CPF_F_PER_UM2


@functools.lru_cache(maxsize=None)
def load_core(path: str | None = None) -> Core:
    """The core's devices, nets and sizes: design/gyrator_core.yaml through pgflow.design."""
    path = Path(path) if path else DESIGN_YAML
    d = pdesign.load(path)
    fets = tuple(Fet(n, f.model, f.d, f.g, f.s, f.b, f.w, f.l, f.nf) for n, f in d.fets.items())
    src = str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)
    return Core(fets, tuple(_passives_from_design(d)), tuple(d.pins), src)


def _spec() -> dict:
    return yaml.safe_load(SPEC_YAML.read_text())


@functools.lru_cache(maxsize=None)
def load_bias() -> Bias:
    """The bench bias: spec pins.*.bench_value (sim/gyrator_core/dut.py renders the same into the deck)."""
    from sim.gyrator_core import dut
    bv = dut.bench_pins(_spec())
    by_dev = {v.get("device"): v for v in bv.values() if v.get("kind") == "mirror"}
    lvl = [v for v in bv.values() if v.get("kind") == "level"]
    vg3 = [v for p, v in bv.items() if v.get("kind") == "voltage" and p == "vg3"]
    if not (set(by_dev) >= {"M1", "M6", "MP2"} and len(lvl) == 1 and len(vg3) == 1):
        raise KeyError(f"{SPEC_YAML}: the hand operating point needs mirrors of M1, M6, MP2, one level pin and "
                       f"vg3; bench_values: {bv}")
    sinks = [v for v in bv.values() if v.get("kind") == "sink"]
    return Bias(float(by_dev["M1"]["current"]), float(by_dev["M6"]["current"]), float(by_dev["MP2"]["current"]),
                float(lvl[0]["v1"]), float(vg3[0]["value"]), str(SPEC_YAML.relative_to(REPO)),
                float(sinks[0]["current"]) if len(sinks) == 1 else 0.0)


RAILS = {"vss": "0", "vdd": "vddb"}      # the bias emulation's rails (XBIAS vddb 0 ...)
BENCH_LEAK_OHM = 1e9                     # tests/cases/bias_emulation.spice: R<pin>L of a trim reference


@functools.lru_cache(maxsize=None)
def load_bench() -> Bench:
    """The bench side, from the same spec bench_values and design devices the deck's bias emulation is
    rendered from (sim/gyrator_core/dut.py bias_replicas): per pin a one-finger replica (mirror, level,
    trim), the optional bypass capacitor to the replica's rail, the trim references' 1 Gohm; voltage and
    band pins are ideal sources (AC ground)."""
    from sim.gyrator_core import dut
    d = pdesign.load(DESIGN_YAML)
    # the list form dut.bias_replicas reads (its _gate_reaches unpacks a resistor as [a, b, ...])
    design = {"pins": d.pins, "devices": {n: [f.model, f.d, f.g, f.s, f.b, f.w, f.l, f.nf] for n, f in d.fets.items()},
              "resistors": {n: [r.a, r.b, r.l] for n, r in d.res.items()}}
    reps = dut.bias_replicas(_spec(), design)
    replicas, caps, res, grounds = [], [], [], ["0", "vss", "vdd", "vddb"]
    for r in reps:
        v = r.values
        if r.block in ("voltage", "band"):
            grounds.append(r.pin)
            continue
        if r.block == "sink_n":
            # a mirrored current sink on the pin: its output conductance to vss (the |VDS| = 0.9 V table at the
            # sink's current density: an estimate; the pin sits behind the band switch)
            q = gmid.at_current(v["MODEL"], "tt", float(v["L"]), float(v["ITOT"]) / float(v["W"]))
            res.append((r.pin, "0", q["gm_gds"] / (q["gm_id"] * float(v["ITOT"]))))
            continue
        if r.block == "level_n":
            src = f"{r.pin}_lvl"
            grounds.append(src)
        else:
            src = RAILS[v["RAIL"]]
        replicas.append((r.pin, v["DEV"], src))
        if v.get("BYPASS"):
            caps.append((r.pin, RAILS[v["RAIL"]], float(v["BYPASS"].split()[-1])))
        if r.block.startswith("trim_"):
            res.append((r.pin, RAILS[v["RAIL"]], BENCH_LEAK_OHM))
    return Bench(tuple(replicas), tuple(caps), tuple(res), tuple(grounds), "sim/gyrator_core/dut.py bias_replicas")


# ============================================================================= the operating point (hand)
def _junction(card: dict, W: float, nf: int, vr: float, drain: bool, gate_edge: bool = True) -> float:
    """Junction capacitance of the drain (or source) diffusions at reverse bias vr (F).  gate_edge False: without
    the gate-edge sidewall (CJSWG W), which the VDS-axis tables' Cdd already holds (BSIM4 perMod 1 applies it even
    with the tables' AD = PD = 0: at L 0.15 about 0.14 fF/um of their Cdd)."""
    wf = W / nf
    n = (nf + 1) // 2 if drain else (nf + 2) // 2
    area, perim = n * wf * DIFF_LEN_UM, 2 * n * (wf + DIFF_LEN_UM)
    vr = max(vr, V_FWD_CLIP)
    f = lambda pb, m: (1 + vr / pb) ** -m  # noqa: E731
    return (card["cj"] * area * f(card["pb"], card["mj"])
            + card["cjsw"] * max(perim - W, 0.0) * f(card["pbsw"], card["mjsw"])
            + (card["cjswg"] * W * f(card["pbswg"], card["mjswg"]) if gate_edge else 0.0))


VDS_TABLE = 0.9              # the |VDS| of the tables without a VDS axis (devices/README.md)


def _tab(f: Fet, corner: str, vgs: float, vsb: float = 0.0) -> dict:
    return gmid.lookup(f.dev, corner, f.L, vgs=min(max(vgs, gmid.VGS_MIN), gmid.VGS_MAX), vsb=vsb)


def has_vds_table(f: Fet, corner: str = "tt") -> bool:
    """f's figures come from the VDS-axis table: its (L, finger W) is a block of it, or its fingers are W_STD wide
    and L lies between two W_STD blocks."""
    if f.dev not in gmid.VDS_TABLES:
        return False
    wf = f.W / f.nf
    if gmid.has_block_vds(f.dev, corner, f.L, wf):
        return True
    Ls = gmid.lengths_vds(f.dev, corner)
    return math.isclose(wf, gmid.W_STD) and bool(Ls) and Ls[0] < f.L < Ls[-1]


def _vg(vgs: float) -> float:
    return min(max(vgs, gmid.VGS_MIN), gmid.VGS_MAX)


# Series diffusion resistance.  The tables (and the bench's replica fingers, instanced without nrd/nrs) have the kit
# wrapper's default nrd = nrs = 0.14/W squares; the core's instances, netlisted by the xschem sky130 symbols, have
# nrd = nrs = 0.29/W.  The sheet resistance is the wrapper's swx_nrds = a nf/W + b (ohm/sq; combined models_fet.spice).
# The extra dR = (0.29 - 0.14)/W x swx_nrds on each side (~1 ohm for the nfets, ~2.3 ohm for MP2) lowers a
# device's current by I dR (gm + 2 gds) and its terminal gm, gds by 1 + gm dR + 2 gds dR: about 1-2 % here.
NETLIST_NRDS_SQ_UM = 0.29
TABLE_NRDS_SQ_UM = 0.14
SWX_NRDS = {"nfet_lvt": (89.1, 443.5), "pfet_lvt": (361.0, 1489.0), "nfet": (89.1, 443.5)}
SERIES_R_ITER = 3            # fixed-point steps of the current through the extra series resistance (a count)


def extra_series_r(f: Fet) -> float:
    """The core instance's series resistance beyond the tables' on each of source and drain (ohm); 0 for the bench
    replicas ("R:" names, instanced at the wrapper default) and for devices without a known sheet value."""
    if f.name.startswith("R:") or f.dev not in SWX_NRDS:
        return 0.0
    a, b = SWX_NRDS[f.dev]
    return (NETLIST_NRDS_SQ_UM - TABLE_NRDS_SQ_UM) / f.W * (a * f.nf / f.W + b)


def ids(f: Fet, corner: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
    """Drain current (A; magnitudes for a pfet) at terminal |VGS|, |VDS| (and VSB: read by a device without a VDS
    table only, `ids_table`): `ids_table` behind the instance's extra series resistance (extra_series_r on source and
    drain: VGS - I dR, VDS - 2 I dR, VSB + I dR, a fixed point)."""
    dr = extra_series_r(f)
    i = ids_table(f, corner, vgs, vds, vsb)
    if dr:
        for _ in range(SERIES_R_ITER):
            i = ids_table(f, corner, vgs - i * dr, vds - 2 * i * dr, vsb + i * dr)
    return i


# Body effect of a device without a VSB axis at its VSB (the study-C band switch MSWB: nfet_01v8, body vss, source on
# ibb ~0.8 V): its VSB = 0 table shifted by dVth = GAMMA (sqrt(PHI2 + VSB) - sqrt(PHI2)), GAMMA fitted to the table's
# own vth at VSB 0 and VSB_TABLE (0.3 V), PHI2 = 2 phi_F taken as BODY_PHI2_V (an assumption: the usual 0.8 V;
# at VSB 0.8 V it moves dVth by ~+-10 mV over 0.7-0.9 V).
BODY_PHI2_V = 0.8


def vth_shift(f: Fet, corner: str, vsb: float) -> tuple[float, float]:
    """(dVth, dVth/dVSB) of f at VSB vsb (>= 0; a pfet or a device at VSB <= 0: no shift)."""
    if f.pmos or vsb <= 0.0:
        return 0.0, 0.0
    v0 = _tab(f, corner, 0.9)["vth"]
    v3 = _tab(f, corner, 0.9, VSB_TABLE)["vth"]
    s0 = math.sqrt(BODY_PHI2_V)
    gamma = (v3 - v0) / (math.sqrt(BODY_PHI2_V + VSB_TABLE) - s0)
    return gamma * (math.sqrt(BODY_PHI2_V + vsb) - s0), gamma / (2.0 * math.sqrt(BODY_PHI2_V + vsb))


def ids_table(f: Fet, corner: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
    """Drain current (A; magnitudes for a pfet) at |VGS|, |VDS|: the VDS-axis table (devices/gmid_*_vds.csv,
    gmid.ids_vds: ID/W at that VGS and VDS, VSB 0) x W.  A device without one (the regular nfet/pfet: only the
    MOS capacitors and the study-C band switch MSWB here) keeps the first-order estimate: the table's ID/W at
    VDS_TABLE and at VGS - dVth(VSB) (`vth_shift`) moved along its output conductance, ID (1 + (VDS - VDS_TABLE) /
    VA), VA = (gm/gds) / (gm/ID).  The VDS-axis tables are at VSB 0 (vsb not read: every such FET of the core has its
    body on its source)."""
    if has_vds_table(f, corner):
        return gmid.ids_vds(f.dev, corner, f.L, _vg(vgs), max(vds, 0.0), f.W / f.nf, f.nf) * f.W
    p = _tab(f, corner, vgs - vth_shift(f, corner, vsb)[0])
    va = p["gm_gds"] / p["gm_id"]
    return p["id_per_w"] * f.W * max(1.0 + (vds - VDS_TABLE) / va, 0.05)


def vgs_for(f: Fet, corner: str, i_d: float, vds: float | None) -> float:
    """|VGS| that carries i_d at |VDS| = vds (None: diode-connected, VDS = VGS); bisection on the table."""
    lo, hi = gmid.VGS_MIN, gmid.VGS_MAX
    for _ in range(VGS_BISECT):
        m = 0.5 * (lo + hi)
        if ids(f, corner, m, m if vds is None else vds) < i_d:
            lo = m
        else:
            hi = m
    return 0.5 * (lo + hi)


VGS_BISECT = 40              # bisection steps of vgs_for (1.6 V / 2^40: a count, far below any table effect)


def vds_for(f: Fet, corner: str, i_d: float, vgs: float, vmax: float = 1.0) -> float:
    """|VDS| at which f carries i_d at |VGS| vgs (a switch in triode); bisection 0..vmax."""
    lo, hi = 0.0, vmax
    for _ in range(VGS_BISECT):
        m = 0.5 * (lo + hi)
        if ids(f, corner, vgs, m) < i_d:
            lo = m
        else:
            hi = m
    return 0.5 * (lo + hi)


@dataclass
class OP:
    currents: dict          # A per FET (core) and per replica ("R:<pin>")
    volts: dict             # V per net
    notes: list
    dev: dict = field(default_factory=dict)   # per FET: the table figures and caps
    vgs: dict = field(default_factory=dict)   # |VGS| per FET (V)
    vds: dict = field(default_factory=dict)   # |VDS| per FET (V)
    vsb: dict = field(default_factory=dict)   # VSB per FET (V; the source above the body for an nfet)


HAND_OP_ITER = 60            # fixed-point sweeps of the hand operating point (a count, not a tolerance)


def _finger(f: Fet) -> Fet:
    """The bench's one-finger diode replica of f (instanced at the wrapper's default nrd/nrs: no extra series R)."""
    return replace(f, name=f"R:{f.name}", W=f.W / f.nf, nf=1)


def band2_path(core: Core) -> str | None:
    """The design's band-2 path: "port" = MPIB (gate vbp) feeds the port through the switch MPSW (study B); "e" = MPIB
    (gate vbpb, the diode MRB at the ibb reference through the switch MSWB) feeds e, i.e. M7 only (study C); None."""
    F = core.fet
    if core.has("MPIB") and core.has("MPSW") and F("MPIB").d == PORT and F("MPIB").s == F("MPSW").d:
        return "port"
    if core.has("MPIB") and core.has("MRB") and F("MPIB").d == "e" and F("MRB").d == F("MRB").g == F("MPIB").g:
        return "e"
    return None


def hand_op(core: Core, bias: Bias, corner: str = "tt", vdd: float = 1.8, trim_A: float = 0.0,
            band: int = 1) -> OP:
    """The DC operating point by hand from the bench bias, KCL and the tables (module docstring): each mirror's
    reference is its one-finger diode replica at current/nf (VDS = VGS); every core FET carries what its VGS
    gives at its own VDS (`ids`, the VDS-axis tables), KCL fixes the rest; HAND_OP_ITER fixed-point sweeps over
    the nodes.  Band 2: bandn at 0 V turns MPSW on (triode, VSG = VDD), MPIB (gate vbp, source pswn) adds its
    current to the port's; pswn = VDD - VDS(MPSW) at MPIB's current."""
    if band not in (1, 2):
        raise ValueError(f"band {band}: 1 or 2")
    F = core.fet
    need = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M9", "MP2", "MPI")
    missing = [n for n in need if not core.has(n)]
    if missing:
        raise KeyError(f"{core.source}: the hand operating point needs {missing}")
    b2 = band2_path(core)
    if band == 2 and (b2 is None or (b2 == "e" and not bias.I_band > 0)):
        raise NotImplementedError(f"{core.source}: band 2 is modelled for MPIB through MPSW into the port, or MPIB "
                                  "mirroring MRB (ibb reference) into e; this design's band-2 path is neither")
    rt, ru = core.passive("RT9").value, core.passive("RU9").value
    g1 = vgs_for(_finger(F("M1")), corner, bias.I1 / F("M1").nf, None)
    g6 = vgs_for(_finger(F("M6")), corner, bias.I6 / F("M6").nf, None)
    vb2 = bias.V1 + vgs_for(_finger(F("M2")), corner, bias.I1 / F("M2").nf, None)
    vsgp = vgs_for(_finger(F("MP2")), corner, bias.IMP2 / F("MP2").nf, None)
    # the trim: a one-finger diode replica at |trim|/nf mirrored into MTN (sinks, trim > 0) or MTP (feeds)
    trim_dev = ("MTN" if trim_A > 0 else "MTP") if trim_A else None
    if trim_dev and not core.has(trim_dev):
        raise KeyError(f"{core.source}: trim {trim_A:g} A needs {trim_dev}")
    vg_trim = vgs_for(_finger(F(trim_dev)), corner, abs(trim_A) / F(trim_dev).nf, None) if trim_dev else 0.0
    vsg_b = vgs_for(F("MRB"), corner, bias.I_band, None) if (band == 2 and b2 == "e") else 0.0
    v = dict(v1=bias.V1, v2=bias.VG3 + 0.6, v3=vdd - 0.6, v4=0.6, e=0.4, g9=1.1, pswn=vdd)
    v["in"] = (v["g9"] - vdd * rt / (rt + ru)) * (rt + ru) / ru
    cur = {}
    for _ in range(HAND_OP_ITER):
        # v1: M2 (gate vb2, source v1) carries what M1 (gate g1, drain v1) sinks -- bisection on v1
        lo, hi = 0.0, vb2
        for _ in range(VGS_BISECT):
            m = 0.5 * (lo + hi)
            if ids(F("M2"), corner, vb2 - m, v["v2"] - m) > ids(F("M1"), corner, g1, m):
                lo = m
            else:
                hi = m
        v["v1"] = 0.5 * (lo + hi)
        i1 = ids(F("M1"), corner, g1, v["v1"])
        ip2 = ids(F("MP2"), corner, vsgp, vdd - v["v2"])
        i3 = ip2 - i1
        if i3 <= 0:
            raise ValueError(f"MP2 ({ip2 * 1e6:.0f} uA) does not exceed M2 ({i1 * 1e6:.0f} uA): M3 has no current")
        v["v2"] = bias.VG3 + vgs_for(F("M3"), corner, i3, v["v2"])
        i6 = ids(F("M6"), corner, g6, v["v4"])
        itr = 0.0
        if trim_dev == "MTN":
            itr = ids(F("MTN"), corner, vg_trim, v["v3"])
        elif trim_dev == "MTP":
            itr = -ids(F("MTP"), corner, vg_trim, vdd - v["v3"])
        i5 = i6 + itr
        v["v3"] = vdd - vgs_for(F("M5"), corner, i5, vdd - v["v3"])
        ipi = ids(F("MPI"), corner, vsgp, vdd - v["in"])
        ipib = 0.0
        if band == 2 and b2 == "port":
            ipib = ids(F("MPIB"), corner, vsgp - (vdd - v["pswn"]), v["pswn"] - v["in"])
            v["pswn"] = vdd - vds_for(F("MPSW"), corner, ipib, vdd)
        elif band == 2:
            ipib = ids(F("MPIB"), corner, vsg_b, vdd - v["e"])
        i4 = ipi + (ipib if b2 == "port" else 0.0) - (v["in"] - v["g9"]) / rt
        i7 = i4 + (ipib if b2 == "e" else 0.0)
        v["v4"] = vgs_for(F("M7"), corner, i7, v["e"])
        v["e"] = v["v2"] - vgs_for(F("M4"), corner, i4, v["in"] - v["e"])
        v["g9"] = v["v4"] + vgs_for(F("M9"), corner, i6, v["v3"] - v["v4"])
        v["in"] = (v["g9"] - vdd * rt / (rt + ru)) * (rt + ru) / ru
        cur = {"M1": i1, "M2": i1, "MP2": ip2, "M3": i3, "M6": i6, "M9": i6, "M5": i5, "MPI": ipi, "M4": i4, "M7": i7,
               "MTN": max(itr, 0.0), "MTP": max(-itr, 0.0), "MPIB": ipib}
        if b2 == "port":
            cur["MPSW"] = ipib
        elif b2 == "e":
            cur["MRB"] = cur["MSWB"] = bias.I_band if band == 2 else 0.0
    for f in core.fets:
        cur.setdefault(f.name, 0.0)
    v.update({n: 0.0 for n in GROUND_NETS})
    v.update(vdd=vdd, vddb=vdd, vg3=bias.VG3, bandn=vdd if band == 1 else 0.0, band=0.0, g1=g1, g6=g6, vbn1=g1,
             vbn6=g6, g3=bias.VG3, vb2=vb2, vbp=vdd - vsgp, vtn=vg_trim if trim_dev == "MTN" else 0.0,
             vtp=vdd - vg_trim if trim_dev == "MTP" else vdd)
    if band == 1:
        v["pswn"] = vdd
    if b2 == "e":
        # the band pin (band 2 at vdd), MPIB's gate line (MRB's diode; at vdd when off) and the sink pin ibb behind the
        # switch MSWB: in band 2 the level at which MSWB (gate vdd, body vss) carries the sink's current at its own
        # VGS = vdd - ibb, VDS = vbpb - ibb, VSB = ibb (`ids` with the body effect, `vth_shift`; the schematic: ibb
        # ~0.80 V, MSWB saturated at VDS ~0.24 V, tt 1.8 V); a follower into the sink's high impedance, MSWB carries
        # no signal of the core (it only sets ibb, its own figures and junctions)
        v["vbpb"] = vdd - vsg_b if band == 2 else vdd
        v["band"] = vdd if band == 2 else 0.0
        v["ibb"] = 0.0
        if band == 2:
            sw = F("MSWB") if core.has("MSWB") else None
            if sw is None or sw.d != F("MRB").d or sw.g != "band":
                raise KeyError(f"{core.source}: band 2 into e needs the switch MSWB from MRB's diode (gate band)")
            lo, hi = 0.0, v["vbpb"]
            if ids(sw, corner, vdd - lo, v["vbpb"] - lo, lo) < bias.I_band:
                raise ValueError(f"MSWB cannot carry the band-2 reference {bias.I_band * 1e6:.0f} uA")
            for _ in range(VGS_BISECT):
                m = 0.5 * (lo + hi)
                if ids(sw, corner, vdd - m, v["vbpb"] - m, m) > bias.I_band:
                    lo = m
                else:
                    hi = m
            v["ibb"] = 0.5 * (lo + hi)
    # nets no branch above sets (off devices' gates, pins of blocks not modelled here): an off pfet's gate line at
    # VDD, anything else at 0 V (only junction and MOS-capacitor biases read them)
    for f in core.fets:
        for n in (f.d, f.g, f.s, f.b):
            v.setdefault(n, vdd if (f.pmos and n == f.g) else 0.0)
    op = OP(cur, v, [])
    for f in core.fets:
        sg = -1.0 if f.pmos else 1.0
        op.vgs[f.name] = sg * (v.get(f.g, 0.0) - v.get(f.s, 0.0))
        op.vds[f.name] = sg * (v.get(f.d, 0.0) - v.get(f.s, 0.0))
        op.vsb[f.name] = sg * (v.get(f.s, 0.0) - v.get(f.b, 0.0))
    op.notes = [f"mirror references: one-finger diode replicas (g1 {g1:.3f} V, g6 {g6:.3f} V, vb2 {vb2:.3f} V, "
                f"VSG(MP2) {vsgp:.3f} V)",
                f"M1 = M2 = {cur['M1'] * 1e6:.0f} uA at VDS1 = v1 = {v['v1']:.3f} V (bench I1 {bias.I1 * 1e6:.0f} uA); "
                f"MP2 {cur['MP2'] * 1e6:.0f} uA; M3 = MP2 - M2 = {cur['M3'] * 1e6:.0f} uA",
                f"M6 = M9 = {cur['M6'] * 1e6:.0f} uA, M5 = M6 + trim ({(cur['MTN'] - cur['MTP']) * 1e6:+.1f} uA through "
                f"its mirror, set {trim_A * 1e6:+.1f}); MPI {cur['MPI'] * 1e6:.0f} uA"
                + (f" + MPIB {cur['MPIB'] * 1e6:.0f} uA (band 2, pswn {v['pswn']:.3f} V)" if band == 2 and b2 == "port" else "")
                + f", M4 = MPI{' + MPIB' if band == 2 and b2 == 'port' else ''} - I(RT9) = {cur['M4'] * 1e6:.0f} uA"
                + (f", M7 = M4 + MPIB = {cur['M7'] * 1e6:.0f} uA (band 2: MRB {bias.I_band * 1e6:.0f} uA x "
                   f"{F('MPIB').nf})" if band == 2 and b2 == "e" else f", M7 = {cur['M7'] * 1e6:.0f} uA"),
                "nodes: " + ", ".join(f"{n} {v[n]:.3f}" for n in ("in", "v1", "v2", "v3", "v4", "e", "g9")) + " V"]
    return op


def _fet_figures(f: Fet, i_d: float, corner: str, volts: dict, vgs: float | None = None,
                 vds: float | None = None, vsb: float = 0.0) -> dict:
    """gm, gds, gmb and the capacitances of one FET carrying i_d at |VGS| vgs, |VDS| vds (module docstring).

    With a VDS-axis table (the lvt devices): gm, gds and the 3-terminal charge matrix (Cgg, Cgd = -dQg/dVd,
    Cdg = -dQd/dVg, Cdd; source and body together) per W at (vgs, vds), gmid.lookup_vds; vgs None: the VGS
    that carries i_d at vds; vds None: diode-connected (VDS = VGS).  The drain/source junctions from the model
    cards at the node voltages.  Without one (regular nfet/pfet): the |VDS| = 0.9 V table at the current
    density (gm/ID, gm/gds, Cgg), Cgd = CGDO W, Cgs = Cgg - Cgd; an nfet with its body off its source: at VSB vsb
    the VSB = 0 table at VGS - dVth (`vth_shift`), gmb = gm dVth/dVSB; without vsb given (a lifted source of the old
    cores) the secant of ID over VSB 0 -> VSB_TABLE at the same VGS, as the first core's sizing did."""
    card = CARDS[f.dev]
    sgn = -1.0 if f.pmos else 1.0
    vd, vs, vb = (volts.get(n, float("nan")) for n in (f.d, f.s, f.b))
    # a VDS-table device: the table's Cdd holds the drain's gate-edge sidewall (at its own VDS), the source's is
    # shorted in the table (source = body) as in the core (every body on its source but MPIB's)
    edge = not (i_d > 0 and f.d != f.s and has_vds_table(f, corner))
    cdb = _junction(card, f.W, f.nf, sgn * (vd - vb), True, edge)
    csb = _junction(card, f.W, f.nf, sgn * (vs - vb), False, edge)
    cov = card["cgdo"] * f.W
    if f.d == f.s == f.b:
        # MOS capacitor: the gate capacitance at its |VGS| from the MOS-capacitor table (d = s = b, its own L and
        # finger W); a device not in it: the |VDS| = 0.9 V table's longest L not above its own, scaled by L (an
        # estimate, ~17 % low at L 4 um: saturated channel charge and overlaps scaled with L)
        vg = min(max(abs(volts[f.g] - volts[f.s]), gmid.VGS_MIN), gmid.VGS_MAX)
        if gmid.has_moscap(f.dev, corner, f.L, f.W / f.nf, f.nf):
            c = gmid.moscap_cgg(f.dev, corner, f.L, f.W / f.nf, f.nf, vg) * f.W
        else:
            lt = max(x for x in gmid.lengths(f.dev, corner) if x <= f.L + 1e-9)
            c = gmid.lookup(f.dev, corner, lt, vgs=vg)["cgg_per_w"] * f.W * f.L / lt
        return dict(id=0.0, on=False, gm=0.0, gds=0.0, gmb=0.0, cgs=c, cgd=0.0, cdb=0.0, csb=0.0, gm_id=float("nan"),
                    gm_gds=float("nan"), vgs=vg, vds=0.0, ft_GHz=float("nan"), cgg=c, vsb=0.0)
    if i_d <= 0:
        cgb = _tab(f, corner, gmid.VGS_MIN)["cgg_per_w"] * f.W
        return dict(id=0.0, on=False, gm=0.0, gds=GDS_OFF_S, gmb=0.0, cgs=cov, cgd=cov, cgb=max(cgb - 2 * cov, 0.0),
                    cdb=cdb, csb=csb, gm_id=float("nan"), gm_gds=float("nan"), vgs=float("nan"), vds=float("nan"),
                    ft_GHz=float("nan"), cgg=max(cgb, 2 * cov), vsb=0.0)
    if has_vds_table(f, corner):
        if vgs is None:
            vgs = vgs_for(f, corner, i_d, vds)
        if vds is None:
            vds = vgs
        dr = extra_series_r(f)
        # the table at the internal point (behind the extra series resistance), then seen from the terminals
        q = gmid.lookup_vds(f.dev, corner, f.L, _vg(vgs - i_d * dr), max(vds - 2 * i_d * dr, 0.0), f.W / f.nf, f.nf)
        # the table's current there is i_d up to the bisections: gm, gds scale with the FET's own current
        k = i_d / (q["id_per_w"] * f.W)
        gm, gds = q["gm_per_w"] * f.W * k, q["gds_per_w"] * f.W * k
        den = 1.0 + gm * dr + 2.0 * gds * dr
        gm, gds = gm / den, gds / den
        cgg, cgd, cdg, cdd = (q[c] * f.W for c in ("cgg_per_w", "cgd_per_w", "cdg_per_w", "cdd_per_w"))
        return dict(id=i_d, on=True, gm=gm, gds=gds, gmb=0.0, cgs=max(cgg - cgd, 0.0), cgd=cgd, cdb=cdb, csb=csb,
                    gm_id=gm / i_d, gm_gds=gm / gds, vgs=vgs, vds=vds, ft_GHz=gm / (2 * math.pi * cgg) / 1e9,
                    cgg=cgg, vsb=0.0, cmat3=((cgg, -cgd), (-cdg, cdd)), id_table=q["id_per_w"] * f.W, series_r=dr)
    body_off = f.b != f.s and not f.pmos and f.s not in GROUND_NETS
    shift, dshift = vth_shift(f, corner, vsb) if body_off else (0.0, 0.0)
    if vgs is None:
        vgs = gmid.at_current(f.dev, corner, f.L, i_d / f.W)["vgs"] + shift
    p = _tab(f, corner, vgs - shift)
    gm = p["gm_id"] * i_d
    cgg = p["cgg_per_w"] * f.W
    gmb = 0.0
    if body_off and vsb > 0.0:
        gmb = gm * dshift
    elif body_off:
        # secant of ID over VSB 0 -> VSB_TABLE at the same VGS (the nfet tables' one body-bias step)
        i0 = p["id_per_w"]
        i3 = _tab(f, corner, vgs, VSB_TABLE)["id_per_w"]
        gmb = (i0 - i3) / VSB_TABLE * f.W * i_d / (i0 * f.W)
    return dict(id=i_d, on=True, gm=gm, gds=gm / p["gm_gds"], gmb=gmb, cgs=max(cgg - cov, 0.0), cgd=cov, cdb=cdb,
                csb=csb, gm_id=p["gm_id"], gm_gds=p["gm_gds"], vgs=vgs, vds=vds, ft_GHz=p["ft_GHz"], cgg=cgg,
                vsb=(vsb if vsb > 0.0 else VSB_TABLE) if body_off else 0.0)


@functools.lru_cache(maxsize=None)
def _device_table(core: Core, bias: Bias, bench: Bench, corner: str, vdd: float, trim_A: float, band: int) -> OP:
    op = hand_op(core, bias, corner, vdd, trim_A, band)
    for f in core.fets:
        # small-signal figures at the FET's own hand operating point: its |VGS| and |VDS| (VDS-axis tables)
        i = op.currents.get(f.name, 0.0)
        op.dev[f.name] = _fet_figures(f, i, corner, op.volts, op.vgs.get(f.name), op.vds.get(f.name),
                                      op.vsb.get(f.name, 0.0))
    refs = {"M1": bias.I1, "M6": bias.I6, "M2": bias.I1, "MP2": bias.IMP2, "MTN": max(trim_A, 0.0),
            "MTP": max(-trim_A, 0.0)}
    for pin, dev, src in bench.replicas:
        f = core.fet(dev)
        rep = Fet(f"R:{pin}", f.model, pin, pin, src, src, f.W / f.nf, f.L, 1)
        i = refs.get(dev, op.currents.get(dev, 0.0)) / f.nf
        op.currents[rep.name] = i
        volts = dict(op.volts)
        volts[f"{pin}_lvl"] = op.volts["v1"]
        op.dev[rep.name] = _fet_figures(rep, i, corner, volts)          # diode: VDS = VGS
        op.dev[rep.name]["fet"] = rep
    for f in core.fets:
        op.dev[f.name]["fet"] = f
    return op


# ============================================================================= the network
@dataclass(frozen=True)
class Design:
    """One evaluation point of the model (the core and bias come from the design files)."""
    c1: float = 2.0e-12
    c2: float = 0.6e-12
    corner: str = "tt"
    vdd: float = 1.8
    trim_A: float = 0.0                     # DC current drawn out of v3 (negative: fed into it)
    band: int = 1
    gds_scale: float = 1.0                  # x every gds and gmb (0: the ideal VCCS of each FET)
    cap_scale: float = 1.0                  # x every device capacitance (C1, C2, couplings, bench caps stay)
    gds_of: tuple = ()                      # (("M2", 1.0), ...): gds/gmb scale of named FETs instead
    gm_scale: tuple = ()                    # (("M7", 0.9), ...): a gm error on one device
    couplings: str = "real"                 # "real": the AC couplings as designed; "short": mid-band picture
    bench: bool = True                      # the bias pins' bench impedance (False: ideal AC ground)
    coupling_scale: float = 1.0             # x every coupling capacitor (the mode homotopy)
    bench_scale: float = 1.0                # x every bench admittance (the mode homotopy)
    op_params: tuple = ()                   # ((name, dict), ...): measured figures replacing the tables'
    exclude: tuple = ()                     # FETs left out (devices a compared netlist does not have)
    cap_series_r: bool = True               # a resistor in series with C1 / C2 (False: shorted, the ideal network)
    series_r_scale: float = 1.0             # x the conductance of a resistor in series with C1 / C2 (mode homotopy)

    def op(self) -> OP:
        return _device_table(load_core(), load_bias(), load_bench(), self.corner, self.vdd, self.trim_A, self.band)


def coupling_nets(core: Core) -> dict[str, str]:
    """AC-coupling nets: a net touched only by FET gates, resistors and one capacitor -> the capacitor's
    other net (in the mid-band picture the coupling is a short and its bias resistors are open)."""
    touch: dict[str, list] = {}
    for f in core.fets:
        for term, n in (("d", f.d), ("g", f.g), ("s", f.s), ("b", f.b)):
            touch.setdefault(n, []).append(("fet" + term, f.name))
    for p in core.passives:
        for n in (p.a, p.b):
            touch.setdefault(n, []).append((p.kind, p.name))
    out = {}
    for n, t in touch.items():
        caps = [name for k, name in t if k == "C"]
        others = {k for k, _ in t} - {"C", "R", "fetg"}
        if len(caps) == 1 and not others and n not in core.pins:
            p = core.passive(caps[0])
            out[n] = p.b if p.a == n else p.a
    return out


def cap_series_resistors(core: Core) -> dict[str, tuple[str, str]]:
    """{plate net: (resistor, its other net)} for a resistor in series with C1 or C2: the net between them is touched
    by that capacitor and that resistor only (e.g. RS2 from C2's plate c2s to v3)."""
    out = {}
    for cname in ("C1", "C2"):
        c = core.passive(cname)
        for n in (c.a, c.b):
            if any(n in (f.d, f.g, f.s, f.b) for f in core.fets) or n in core.pins:
                continue
            others = [q for q in core.passives if n in (q.a, q.b) and q.name != cname]
            if len(others) == 1 and others[0].kind == "R":
                r = others[0]
                out[n] = (r.name, r.b if r.a == n else r.a)
    return out


@dataclass
class Network:
    nodes: list
    G: np.ndarray
    C: np.ndarray
    devices: dict = field(default_factory=dict)

    def idx(self, n: str) -> int:
        return self.nodes.index(n)


class _Stamper:
    def __init__(self, nodes, alias):
        self.nodes = list(nodes)
        self.alias = alias
        n = len(self.nodes)
        self.G = np.zeros((n, n))
        self.C = np.zeros((n, n))

    def _i(self, n):
        n = self.alias.get(n, n)
        return None if n not in self.nodes else self.nodes.index(n)

    def vccs(self, d, s, cp, cn, g, M=None):
        """Current g (v_cp - v_cn) flowing from d to s through the element."""
        M = self.G if M is None else M
        for node, sign in ((d, 1.0), (s, -1.0)):
            r = self._i(node)
            if r is None:
                continue
            for ctl, cs in ((cp, 1.0), (cn, -1.0)):
                c = self._i(ctl)
                if c is not None:
                    M[r, c] += sign * cs * g

    def cond(self, a, b, g):
        self.vccs(a, b, a, b, g)

    def cap(self, a, b, c):
        self.vccs(a, b, a, b, c, self.C)


def _stamp_fet(st: _Stamper, f: Fet, p: dict, kg: float, kc: float, gm_k: float = 1.0):
    if p.get("ymat_g") is not None:
        # a measured terminal admittance (g, d, s, b): G + s C, current into terminal i per volt on j
        terms = (f.g, f.d, f.s, f.b)
        for i, a in enumerate(terms):
            ri = st._i(a)
            if ri is None:
                continue
            for j, b in enumerate(terms):
                cj = st._i(b)
                if cj is not None:
                    st.G[ri, cj] += kg * p["ymat_g"][i][j]
                    st.C[ri, cj] += kc * p["ymat_c"][i][j]
        return
    st.vccs(f.d, f.s, f.g, f.s, gm_k * p["gm"])
    st.cond(f.d, f.s, kg * p["gds"])
    if f.b != f.s:
        st.vccs(f.d, f.s, f.b, f.s, kg * p["gmb"])
    c3 = p.get("cmat3")
    if c3 is not None:
        # the table's 3-terminal charge matrix (rows g, d: dQ/dV of g, d; the source takes the rest; body on the
        # source): transcapacitance Cdg != Cgd kept
        (cgg, cgdm), (cdgm, cdd) = c3
        rows = ((cgg, cgdm), (cdgm, cdd))
        full = [list(r) + [-(r[0] + r[1])] for r in rows]
        full.append([-(full[0][j] + full[1][j]) for j in range(3)])
        terms = (f.g, f.d, f.s)
        for i, a in enumerate(terms):
            ri = st._i(a)
            if ri is None:
                continue
            for j, b in enumerate(terms):
                cj = st._i(b)
                if cj is not None:
                    st.C[ri, cj] += kc * full[i][j]
    else:
        st.cap(f.g, f.s, kc * p["cgs"])
        st.cap(f.g, f.d, kc * p["cgd"])
    if f.b != f.d:
        st.cap(f.d, f.b, kc * p["cdb"])
    if f.b != f.s:
        st.cap(f.s, f.b, kc * p["csb"])
    for k, (a, b) in (("cgb", (f.g, f.b)), ("cds", (f.d, f.s))):
        if p.get(k):
            st.cap(a, b, kc * p[k])
    cmat = p.get("cmat")          # an intrinsic charge matrix dQ_i/dV_j (g, d, s, b) from a simulator op
    if cmat is not None:
        terms = (f.g, f.d, f.s, f.b)
        for i, a in enumerate(terms):
            ri = st._i(a)
            if ri is None:
                continue
            for j, b in enumerate(terms):
                cj = st._i(b)
                if cj is not None:
                    st.C[ri, cj] += kc * cmat[i][j]


def build(d: Design) -> Network:
    """The nodal matrices G, C of the linearised core (+ bench), port `in` open."""
    core, bench = load_core(), load_bench()
    op = d.op()
    dev = {k: dict(v) for k, v in op.dev.items()}
    for name, over in d.op_params:
        dev[name].update(over)
    ground = set(bench.ac_ground) | set(GROUND_NETS)
    alias = dict(coupling_nets(core)) if d.couplings == "short" else {}
    skip_r = set()
    series_names = {rn for rn, _ in cap_series_resistors(core).values()}
    if not d.cap_series_r:
        for n, (rname, other) in cap_series_resistors(core).items():
            alias[n] = alias.get(other, other)
            skip_r.add(rname)
    if not d.bench:
        ground |= {pin for pin, _, _ in bench.replicas} | {a for a, _, _ in bench.caps}
    nets = []
    for f in core.fets:
        if f.name not in d.exclude:
            nets += [f.d, f.g, f.s, f.b]
    for p in core.passives:
        nets += [p.a, p.b]
    if d.bench:
        for pin, _, _ in bench.replicas:
            nets.append(pin)
    nodes = []
    for n in nets:
        n = alias.get(n, n)
        if n not in ground and n not in nodes:
            nodes.append(n)
    if PORT not in nodes or nodes[0] != PORT:
        nodes = [PORT] + [n for n in nodes if n != PORT]
    st = _Stamper(nodes, alias)
    gm_k = dict(d.gm_scale)
    for f in core.fets:
        if f.name in d.exclude:
            continue
        kg = dict(d.gds_of).get(f.name, d.gds_scale)
        _stamp_fet(st, f, dev[f.name], kg, d.cap_scale, gm_k.get(f.name, 1.0))
    cpl = coupling_nets(core)
    for p in core.passives:
        if p.name in ("C1", "C2") or p.name in skip_r:
            continue                      # the point's own C1, C2 below; a shorted series resistor
        if p.kind == "C":
            if p.a in alias or p.b in alias:
                continue
            k = d.coupling_scale if (p.a in cpl or p.b in cpl) else 1.0
            st.cap(p.a, p.b, k * p.value)
        else:
            if p.a in alias or p.b in alias:
                continue
            st.cond(p.a, p.b, (d.series_r_scale if p.name in series_names else 1.0) / p.value)
            st.cap(p.a, GROUND_NETS[0], d.cap_scale * p.cpar)
            st.cap(p.b, GROUND_NETS[0], d.cap_scale * p.cpar)
    if d.bench:
        for pin, _, _ in bench.replicas:
            rep = dev[f"R:{pin}"]
            f = rep["fet"]
            _stamp_fet(st, f, rep, d.bench_scale * d.gds_scale, d.bench_scale * d.cap_scale, d.bench_scale)
        for a, b, c in bench.caps:
            st.cap(a, b, d.bench_scale * c)
        for a, b, r in bench.res:
            st.cond(a, b, d.bench_scale / r)
    c1p, c2p = core.passive("C1"), core.passive("C2")
    st.cap(c1p.a, c1p.b, d.c1)
    st.cap(c2p.a, c2p.b, d.c2)
    # a node with no element left (an off device's source in the ideal network) is dropped
    used = [k for k in range(len(nodes)) if st.G[k].any() or st.G[:, k].any() or st.C[k].any() or st.C[:, k].any()]
    keep = np.array(used)
    return Network([nodes[k] for k in used], st.G[np.ix_(keep, keep)], st.C[np.ix_(keep, keep)], dev)


def zin(net: Network, f_hz: float) -> complex:
    e = np.zeros(len(net.nodes))
    e[net.idx(PORT)] = 1.0
    return complex(np.linalg.solve(net.G + 2j * math.pi * f_hz * net.C, e)[net.idx(PORT)])


def leq_rloss(net: Network, f_hz: float = F_HZ) -> tuple[float, float]:
    z = zin(net, f_hz)
    return z.imag / (2 * math.pi * f_hz), z.real


def poles(net: Network, r_port: float | None = None) -> np.ndarray:
    """Finite natural frequencies (rad/s): open port, or with r_port ohm across it."""
    G = net.G.copy()
    if r_port is not None:
        G[net.idx(PORT), net.idx(PORT)] += 1.0 / r_port
    lam = scipy.linalg.eigvals(-G, net.C)
    return lam[np.isfinite(lam)]


def _eig(net: Network):
    lam, yl, xr = scipy.linalg.eig(-net.G, net.C, left=True, right=True)
    ok = np.nonzero(np.isfinite(lam))[0]
    return lam[ok], yl[:, ok], xr[:, ok]


def residues(net: Network) -> tuple[np.ndarray, np.ndarray]:
    """Poles lam_k (rad/s, open port) and residues r_k of Zin = sum r_k / (s - lam_k) (C nonsingular)."""
    lam, yl, xr = _eig(net)
    i = net.idx(PORT)
    r = np.array([xr[i, k] * np.conj(yl[i, k]) / (np.conj(yl[:, k]) @ net.C @ xr[:, k]) for k in range(len(lam))])
    return lam, r


def z_lf(net: Network) -> float:
    """Zin at s -> 0 (ohm); nan where G is singular."""
    e = np.zeros(len(net.nodes))
    e[net.idx(PORT)] = 1.0
    if np.linalg.cond(net.G) > 1e14:
        return float("nan")
    return float(np.linalg.solve(net.G, e)[net.idx(PORT)])


# ----------------------------------------------------------------------------- the mode
MODE_STEPS = 24          # homotopy A: parasitics 1e-6 -> 1 (mid-band network)
MODE_STEPS_B = 30        # homotopy B: couplings and bench admittances x MODE_B_START -> x 1
MODE_B_START = 1e4
MODE_SEEN = 1e-9         # a pole whose |r/p| is below this fraction of the largest is not seen at the port
MODE_CLEAR = 0.5         # a step is taken when the pole followed is nearer than this x the next candidate ...
MODE_REFINE = 6          # ... else the step is halved (geometrically), at most this many times (a count)


def _seen(net: Network) -> np.ndarray:
    """The poles of net seen at the port: |r / p| >= MODE_SEEN x the largest.  A node held only by an off device's
    leakage and its capacitances (the study-C core's vbpb and ibb in band 1: MRB and MSWB off) has a pole near the
    origin with ~no residue at the port (|r/p| ~1e-17 of the mode's): it is a pole of the network, not of Zin."""
    lam, r = residues(net)
    w = abs(r / lam)
    return lam[w >= MODE_SEEN * w.max()]


def _follow(p: complex, make, ks) -> complex:
    """Follow the pole p through the networks make(k), k along ks (positive, monotone; p is taken to the nearest pole
    of make(ks[0]) first): at each step the pole seen at the port (`_seen`) nearest the last.  The mode crosses the
    origin on its way where the loop gain passes 1, right through the near-zero poles of nodes the port does not
    see (a nearest-pole rule over all poles would stop there: the study-C core's vbpb in band 1).  A step whose
    nearest seen pole is not clearly the nearest (distance > MODE_CLEAR x the second's) is halved geometrically,
    at most MODE_REFINE times."""
    ks = [float(k) for k in ks]

    def nearest(k):
        lam = _seen(make(k))
        dist = np.sort(abs(lam - p))
        clear = len(dist) < 2 or dist[0] <= MODE_CLEAR * dist[1]
        return complex(lam[np.argmin(abs(lam - p))]), clear

    p = nearest(ks[0])[0]
    for k0, k1 in zip(ks[:-1], ks[1:]):
        todo = [(k1, 0)]            # (the step's end, its halvings)
        at = k0
        while todo:
            k, depth = todo.pop()
            q, clear = nearest(k)
            if not clear and depth < MODE_REFINE:
                todo += [(k, depth + 1), (math.sqrt(at * k), depth + 1)]
                continue
            p, at = q, k
    return complex(p)


def _mode_start(net1: Network, net2: Network) -> complex:
    """The mode at the first homotopy step: the pole nearest the origin among those seen at the port (|r / p| >=
    MODE_SEEN x the largest) that move with the step (at 2 t more than 10 % away): the mode leaves s = 0 as the
    mismatch and parasitics grow, while a node held only by an off device's leakage and its capacitances (G and C
    both scale with t) keeps its pole where it is (the study-C core's vbpb in band 1)."""
    lam, r = residues(net1)
    w = abs(r / lam)
    seen = np.nonzero(w >= MODE_SEEN * w.max())[0]
    lam2, _, _ = _eig(net2)
    moving = [k for k in seen if min(abs(lam2 - lam[k])) > 0.1 * abs(lam[k])]
    pick = moving if moving else list(seen)
    return complex(lam[pick[int(np.argmin(abs(lam[pick])))]])


def _toward(d: Design, t: float) -> Design:
    """The network a fraction t of the way from the ideal matched one (t = 0: gds, gmb, device caps 0 and
    M1 = M2, M6 = M9 = M5 in gm, where the mode sits at s = 0) to d (t = 1)."""
    m = dict(matched(replace(d, gm_scale=())).gm_scale)
    u = dict(d.gm_scale)
    names = set(m) | set(u)
    return replace(d, gds_scale=d.gds_scale * t, cap_scale=d.cap_scale * t,
                   gds_of=tuple((n, v * t) for n, v in d.gds_of),
                   gm_scale=tuple((n, m.get(n, 1.0) + t * (u.get(n, 1.0) - m.get(n, 1.0))) for n in sorted(names)))


def mode_pole(d: Design, stage: str = "full") -> complex:
    """The floating-capacitor mode's pole (rad/s).

    A: in the mid-band picture (couplings short, bias pins ideal AC ground) the ideal matched network (gds,
    gmb, device caps 0; M1 = M2, M6 = M9 = M5 in gm) has the mode at s = 0 (G singular); the mismatch and every
    parasitic are switched on together (`_toward`, t from 1e-6 to 1 in MODE_STEPS geometric steps), taking at
    each step the pole seen at the port nearest the last (`_follow`: steps halved where that is not clear; at the
    first step `_mode_start`).
    B (stage "full"): the real couplings and the bench, with every coupling capacitor and every bench
    admittance x MODE_B_START (the couplings' own poles near the origin, the bias pins near AC ground),
    brought down to x 1 in MODE_STEPS_B steps from the pole A found.  A complex mode: the pole with Im >= 0."""
    mid = replace(d, couplings="short", bench=False, cap_series_r=False)
    ts = np.geomspace(1e-6, 1.0, MODE_STEPS)
    p = _mode_start(build(_toward(mid, ts[0])), build(_toward(mid, 2 * ts[0])))
    p = _follow(p, lambda t: build(_toward(mid, t)), ts)
    if stage == "mid":
        return complex(p.real, abs(p.imag))
    p = _follow(p, lambda k: build(replace(d, coupling_scale=k, bench_scale=k, series_r_scale=k)),
                np.geomspace(MODE_B_START, 1.0, MODE_STEPS_B))
    return complex(p.real, abs(p.imag))


MODE_F_MIN_HZ, MODE_F_MAX_HZ = 1e6, 200e6   # where the floating-capacitor mode is looked for at the port
MODE_REAL_TOL = 1e-3                        # |Im p| below this fraction of |p|: reported as real (a fit's real poles)


def mode_pair(lam: np.ndarray, r: np.ndarray) -> tuple[complex, tuple]:
    """The floating-capacitor mode as seen at the port, a rule that applies alike to the model's exact poles and
    to a rational fit of the schematic's Zin (where spurious poles carry ~no residue, and a real pole may come
    with a tiny imaginary part of either sign): among the poles with |p| / 2 pi in MODE_F_MIN_HZ..MODE_F_MAX_HZ,
    the one whose term r / (s - p) is largest at DC (|r / p|), reported with Im >= 0.  An overdamped mode is two
    real poles: the one that dominates Zin is reported.  -> (the mode's pole, (it, its conjugate))."""
    lam, r = np.asarray(lam, complex), np.asarray(r, complex)
    f = abs(lam) / (2 * math.pi)
    ok = np.nonzero(np.isfinite(lam) & (f >= MODE_F_MIN_HZ) & (f <= MODE_F_MAX_HZ))[0]
    if not ok.size:
        raise ValueError(f"no pole between {MODE_F_MIN_HZ:g} and {MODE_F_MAX_HZ:g} Hz")
    top = lam[ok[np.argmax(abs(r[ok] / lam[ok]))]]
    if abs(top.imag) <= MODE_REAL_TOL * abs(top):
        top = complex(top.real, 0.0)
    return complex(top.real, abs(top.imag)), (complex(top), complex(top).conjugate())


def mode_dominant(d: Design) -> complex:
    return mode_pair(*residues(build(d)))[0]


def loop_gain_dc(d: Design, r_port: float | None = None) -> float:
    """A0 = v3 / vx at DC in the mid-band picture with M1's gate driven by vx instead of v3 (the loop
    v1 -> v4 -> v3 -> v1).  det G = det G_broken (1 - A0): a real pole crosses the origin where A0 = 1."""
    net = build(replace(d, couplings="short", bench=False))
    gm1 = net.devices["M1"]["gm"] * dict(d.gm_scale).get("M1", 1.0)
    G = net.G.copy()
    pin = net.idx(PORT)
    if r_port:
        G[pin, pin] += 1.0 / r_port
    keep = [k for k in range(len(net.nodes)) if not (r_port == 0 and k == pin)]
    G = G[np.ix_(keep, keep)]
    names = [net.nodes[k] for k in keep]
    i1, i3 = names.index("v1"), names.index("v3")
    G[i1, i3] -= gm1
    b = np.zeros(len(names))
    b[i1] = -gm1
    return float(np.linalg.solve(G, b)[i3])


def summary(d: Design) -> dict:
    net = build(d)
    leq, rl = leq_rloss(net)
    return dict(leq=leq, rloss=rl, pole=mode_dominant(d), pole_homotopy=mode_pole(d),
                max_re_open=float(poles(net).real.max()), max_re_50=float(poles(net, R_PORT_OHM).real.max()))


# ============================================================================= the known answer
# gds, gmb, device caps at 0, couplings short, bias pins ideal: the model is the ideal network of
# analysis/gyrator_ideal_stacked.cir; its Zin must equal the symbolic (unmatched) Zin of that netlist at the
# model's own gm, at every frequency, within KNOWN_ANSWER_REL_TOL of |Zin|.
KNOWN_ANSWER_REL_TOL = 1e-6
KNOWN_ANSWER_FREQS_HZ = (30e6, 100e6, 300e6)


def ideal(d: Design) -> Design:
    return replace(d, gds_scale=0.0, cap_scale=0.0, gds_of=(), couplings="short", bench=False, cap_series_r=False)


@functools.lru_cache(maxsize=None)
def _symbolic_zin():
    from analysis import zin_symbolic as zs
    import sympy as sp
    z = zs.solve_stacked(matched=False)["Zin"]
    args = sorted(z.free_symbols, key=str)
    return args, sp.lambdify(args, z, "numpy")


def gms(d: Design) -> dict:
    """gm of M1..M9 at d (gm_scale applied)."""
    k = dict(d.gm_scale)
    return {n: d.op().dev[n]["gm"] * k.get(n, 1.0) for n in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M9")}


def symbolic_zin(d: Design, f_hz: float) -> complex:
    """The ideal stacked network's Zin (sympy) at the gm of d's devices (gm errors of d.gm_scale left out)."""
    args, fn = _symbolic_zin()
    g = gms(replace(d, gm_scale=()))
    val = {f"gm{n[1:]}": v for n, v in g.items()}
    val.update(C1=d.c1, C2=d.c2, s=2j * math.pi * f_hz)
    return complex(fn(*[val[str(a)] for a in args]))


def known_answer_mismatches(d: Design) -> list[str]:
    net = build(ideal(d))
    out = []
    for f in KNOWN_ANSWER_FREQS_HZ:
        zm, zsym = zin(net, f), symbolic_zin(d, f)
        off = abs(zm - zsym) / abs(zsym)
        if not off <= KNOWN_ANSWER_REL_TOL:
            out.append(f"{f / 1e6:g} MHz: model {zm:.6g} vs symbolic {zsym:.6g} ohm, |dZ|/|Z| {off:.3g} "
                       f"(limit {KNOWN_ANSWER_REL_TOL:g})")
    return out


def eq4_eq5(d: Design, g: dict | None = None) -> tuple[float, float, float]:
    """Eqs. 4-5 (K = 1, gm4 read as gm7) at the model's gm: Leq, Rloss and the K term's coefficient."""
    g = gms(d) if g is None else g
    den = 2 * g["M2"] * g["M3"] * g["M7"]
    leq = d.c1 * (g["M2"] + g["M3"] + 2 * g["M5"]) / den
    t = d.c1 / d.c2 * g["M5"] * (g["M3"] - g["M2"]) / den
    return leq, (g["M2"] ** 2 + g["M2"] * g["M3"]) / den + t, t


def matched(d: Design) -> Design:
    """d with the paper's matching forced on the gm (M1 = M2, M6 = M9 = M5): eqs. 4-5 hold exactly."""
    g = gms(replace(d, gm_scale=()))
    k = {"M1": g["M2"] / g["M1"], "M6": g["M5"] / g["M6"], "M9": g["M5"] / g["M9"]}
    return replace(d, gm_scale=tuple(k.items()))


# ============================================================================= report
def _fmt_table(header, rows) -> str:
    w = [max(len(str(x)) for x in col) for col in zip(header, *rows)]
    return "\n".join("  ".join(str(c).rjust(n) for c, n in zip(r, w)) for r in [header, *rows])


C1_GRID = (0.75e-12, 1.5e-12, 2.5e-12, 3.5e-12)
C2_GRID = (0.1e-12, 0.3e-12, 0.6e-12, 1.0e-12)


def device_rows(d: Design) -> list[list]:
    rows = []
    for n, p in d.op().dev.items():
        f = p["fet"]
        rows.append([n, f.model, f"{f.W:g}/{f.L:g}", f.nf, f"{p['id'] * 1e6:.1f}",
                     "-" if not p["on"] else f"{p['gm_id']:.2f}", f"{p['gm'] * 1e3:.3f}", f"{p['gds'] * 1e3:.4f}",
                     "-" if not p["on"] else f"{p['gm_gds']:.1f}", f"{p['cgs'] * 1e15:.1f}", f"{p['cgd'] * 1e15:.1f}",
                     f"{p['cdb'] * 1e15:.1f}", f"{p['csb'] * 1e15:.1f}"])
    return rows


def report(d: Design) -> tuple[str, dict]:
    core, bias = load_core(), load_bias()
    out, fig = [], {"corner": d.corner, "vdd": d.vdd, "trim_uA": d.trim_A * 1e6, "f_Hz": F_HZ,
                    "design_source": core.source, "bias_source": bias.source}
    say = out.append
    op = d.op()
    say(f"core_model: {core.source}; bias {bias.source}; {d.corner} {d.vdd:g} V, trim {d.trim_A * 1e6:+.1f} uA")
    say("\n[hand operating point] " + "; ".join(op.notes))
    say(_fmt_table(["FET", "model", "W/L", "nf", "ID uA", "gm/ID", "gm mS", "gds mS", "gm/gds", "Cgs fF", "Cgd fF",
                    "Cdb fF", "Csb fF"], device_rows(d)))
    net = build(d)
    say("\n[node capacitance: the diagonal of C (every capacitance at the node; the FETs' transcapacitances make "
        "row sums meaningless), fF] " + ", ".join(f"{n} {net.C[net.idx(n), net.idx(n)] * 1e15:.1f}" for n in net.nodes))
    li, ri = leq_rloss(build(ideal(d)))
    dm = matched(d)
    lm, rm = leq_rloss(build(ideal(dm)))
    l4, r5, _ = eq4_eq5(dm)
    bad = known_answer_mismatches(d)
    say(f"\n[known answer] ideal network at the table gm: Leq {li * 1e9:.3f} nH, Rloss {ri:.3f} ohm; vs the symbolic "
        f"Zin: {'agrees within %g' % KNOWN_ANSWER_REL_TOL if not bad else '; '.join(bad)}.  Matched (M1 = M2, "
        f"M6 = M9 = M5): {lm * 1e9:.3f} nH, {rm:.3f} ohm; eqs. 4-5 {l4 * 1e9:.3f} nH, {r5:.3f} ohm")
    fig["known_answer"] = dict(leq_nH=li * 1e9, rloss_ohm=ri, matched_leq_nH=lm * 1e9, matched_rloss_ohm=rm,
                               eq4_nH=l4 * 1e9, eq5_ohm=r5, mismatches=bad)
    rows = []
    fig["grid"] = []
    for c1 in C1_GRID:
        for c2 in C2_GRID:
            s = summary(replace(d, c1=c1, c2=c2))
            same = abs(s["pole"] - s["pole_homotopy"]) <= 1e-6 * abs(s["pole"])
            rows.append([f"{c1 * 1e12:.2f}", f"{c2 * 1e12:.2f}", f"{s['leq'] * 1e9:.2f}", f"{s['rloss']:.1f}",
                         f"{s['pole'].real / 2 / math.pi / 1e6:.2f}", f"{s['pole'].imag / 2 / math.pi / 1e6:.2f}",
                         "same" if same else "DIFFERS", "yes" if s["max_re_open"] < 0 else "NO",
                         "yes" if s["max_re_50"] < 0 else "NO"])
            fig["grid"].append(dict(c1_pF=c1 * 1e12, c2_pF=c2 * 1e12, leq_nH=s["leq"] * 1e9, rloss_ohm=s["rloss"],
                                    pole_re_MHz=s["pole"].real / 2 / math.pi / 1e6,
                                    pole_im_MHz=s["pole"].imag / 2 / math.pi / 1e6, homotopy_same=bool(same)))
    say(f"\n[C1 x C2 at {F_HZ / 1e6:g} MHz] mode pole p/2pi (Re, Im): the dominant pole of 1-200 MHz; 'homotopy': "
        "the pole followed from s = 0 of the ideal matched network is the same one")
    say(_fmt_table(["C1 pF", "C2 pF", "Leq nH", "Rloss", "p re MHz", "p im MHz", "homotopy", "stable", "into 50"],
                   rows))
    return "\n".join(out), fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--trim-uA", type=float, default=0.0)
    ap.add_argument("--json", type=Path, default=REPO / "build" / "analysis" / "core_model.json")
    a = ap.parse_args(argv)
    text, fig = report(Design(corner=a.corner, vdd=a.vdd, trim_A=a.trim_uA * 1e-6))
    print(text)
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(json.dumps(fig, indent=1) + "\n")
    print(f"\nwrote {a.json}")
    return 1 if fig["known_answer"]["mismatches"] else 0


if __name__ == "__main__":
    sys.exit(main())
