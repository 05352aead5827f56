"""Design study of the redesigned gyrator core (issue 6): sizes, the study subckt, the bench.

Not the committed schematic: C1/C2 and the AC-coupling / divider parts are ideal elements
here, the FETs are the kit's (sky130A, combined lib).  `render_subckt()` writes the subckt that
`analysis/redesign/core_study.spice` holds (regenerate with `python -m analysis.redesign.study --netlist`).

Topology (analysis/redesign/README.md):
  stack A   VDD - MP2 - v2;  M3 (pfet lvt follower, gate g3 AC-coupled from the port, source v2,
            body v2) ;  M2 (cascode, gate vb2, source v1, body = source) ; M1 (CS, gate g1
            AC-coupled from v3)
  stack B   M5 (gate vdd, source v3, body v3) - v3 - M9 (gate v2, source v4, body v4) - v4 - M6
            (CS, gate g6 AC-coupled from v1)
  input     M4 (drain in, gate v2, source e, body e) ; M7 (drain e, gate v4) ;  band 2 adds
            M4b/M7b (source eb) with the nfet switch MSW under M7b, and MPIb behind the pfet switch MPSW
  port DC   MPI (+MPIb) feed the port; divider RT/RBOT sets g3 = alpha V(in): the slow DC loop
  trim      MTN (nfet sink, gate vtn) draws a DC current out of v3; MTP (pfet, gate vtp) feeds one in
"""
from __future__ import annotations

import copy

NFET_L = "sky130_fd_pr__nfet_01v8_lvt"
PFET_L = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"

# name: (model, drain, gate, source, body, W_total um, L um, nf)
FETS = {
    "M1":   (NFET_L, "v1", "g1", "vss", "vss", 24.0, 0.15, 4),
    "M2":   (NFET_L, "v2", "vb2", "v1", "v1", 24.0, 0.4, 4),
    "M3":   (PFET_L, "vss", "g3", "v2", "v2", 60.0, 0.35, 12),
    "M5":   (NFET_L, "vdd", "vdd", "v3", "v3", 30.0, 0.15, 6),
    "M6":   (NFET_L, "v4", "g6", "vss", "vss", 30.0, 0.4, 6),
    "M9":   (NFET_L, "v3", "g9", "v4", "v4", 30.0, 0.4, 6),
    "M4":   (NFET_L, "in", "v2", "e", "e", 20.0, 0.15, 4),
    "M7":   (NFET_L, "e", "v4", "vss", "vss", 20.0, 0.15, 4),
    "M4B":  (NFET_L, "in", "v2", "eb", "eb", 20.0, 0.15, 4),
    "M7B":  (NFET_L, "eb", "v4", "swn", "vss", 20.0, 0.15, 4),
    "MSW":  (NFET_L, "swn", "band", "vss", "vss", 60.0, 0.15, 12),
    "MP2":  (PFET_L, "v2", "vbp", "vdd", "vdd", 200.0, 0.5, 20),
    "MPI":  (PFET_L, "in", "vbp", "vdd", "vdd", 60.0, 0.5, 6),
    "MPIB": (PFET_L, "in", "vbp", "pswn", "vdd", 60.0, 0.5, 6),
    "MPSW": (PFET_L, "pswn", "bandn", "vdd", "vdd", 80.0, 0.35, 8),
    "MTN":  (NFET_L, "v3", "vtn", "vss", "vss", 2.0, 1.0, 1),
    "MTP":  (PFET_L, "v3", "vtp", "vdd", "vdd", 2.0, 1.0, 1),
}
# ideal in this study (MiM / xhigh_po in the committed schematic): name: (a, b, value)
PASSIVES = {
    "CC1": ("g1", "v3", 2e-12),
    "CC6": ("g6", "v1", 2e-12),
    "CC3": ("in", "g3", 2e-12),
    "RB1": ("vbn1", "g1", 200e3),
    "RB6": ("vbn6", "g6", 200e3),
    "RB3": ("vg3", "g3", 200e3),       # fixed gate reference of the follower: V2 = vg3 + VSG3
    "CC9": ("g9", "v2", 2e-12),        # M9's gate follows v2 at AC ...
    "RT9": ("in", "g9", 300e3),        # ... its DC is the port divider: the slow port DC loop
    "RU9": ("vdd", "g9", 200e3),       #     g9 = 0.4 V(in) + 0.6 VDD -> v4 -> I7 = I(MPI)
}
PINS = ("in", "vdd", "vss", "vbn1", "vbn6", "vb2", "vbp", "vg3", "vtn", "vtp", "band", "bandn")
C1_DEFAULT, C2_DEFAULT = 0.6e-12, 0.15e-12

# bench references (ideal, bench side): total current of the core device each pin mirrors
BIAS = {
    "I1": 600e-6,        # M1 (vbn1 mirror) = I2 by KCL at v1
    "I6": 300e-6,        # M6 (vbn6 mirror) = I9; I5 = I6 + trim
    "IMP2": 560e-6,      # MP2 (vbp mirror); MPI, MPIB by width ratio
    "V1_LEVEL": 0.30,    # vb2 = this + VGS of an M2 finger at I1 (sets v1)
    "VG3": 0.40,         # fixed gate reference of M3 (sets V2 = VG3 + VSG3)
}


def fet_line(name: str, spec: tuple) -> str:
    model, d, g, s, b, w, l, nf = spec
    wf = w / nf
    # diffusion geometry as xschem's sky130 symbols write it (shared diffusions between fingers)
    ad = int((nf + 1) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    as_ = int((nf + 2) / 2) * wf * 0.29
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return (f"X{name} {d} {g} {s} {b} {model} L={l:g} W={w:g} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g} nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} m=1")


def render_subckt(fets: dict | None = None, passives: dict | None = None) -> str:
    fets = FETS if fets is None else fets
    passives = PASSIVES if passives is None else passives
    out = [f".subckt gyrator_core_study {' '.join(PINS)} c1={C1_DEFAULT:g} c2={C2_DEFAULT:g}",
           "* C1 (v2-v1) sets Leq, C2 (v2-v3) sets Rloss: ideal caps, continuous values",
           "C1 v2 v1 {c1}", "C2 v2 v3 {c2}"]
    for n, spec in fets.items():
        out.append(fet_line(n, spec))
    for n, (a, b, v) in passives.items():
        out.append(f"{n} {a} {b} {v:g}")
    out.append(".ends gyrator_core_study")
    return "\n".join(out) + "\n"


def replica(name: str, fets: dict, pin: str, src: str, body: str) -> str:
    model, d, g, s, b, w, l, nf = fets[name]
    return f"XR{pin} {pin} {pin} {src} {body} {model} L={l:g} W={w / nf:g} nf=1"


def render_bias(fets: dict | None = None, bias: dict | None = None) -> str:
    """Ideal references into one-finger replicas, fed from VDDB (counted in Idd)."""
    fets = FETS if fets is None else fets
    bias = BIAS if bias is None else bias
    nf = {k: v[7] for k, v in fets.items()}
    lines = [
        "* bias emulation (bench side, ideal currents into one-finger replicas), supply vddb",
        f"IVBN1 vddb vbn1 {bias['I1'] / nf['M1']:g}", replica("M1", fets, "vbn1", "0", "0"),
        f"IVBN6 vddb vbn6 {bias['I6'] / nf['M6']:g}", replica("M6", fets, "vbn6", "0", "0"),
        f"IVB2 vddb vb2 {bias['I1'] / nf['M2']:g}", replica("M2", fets, "vb2", "vb2lvl", "vb2lvl"),
        f"VVB2 vb2lvl 0 {bias['V1_LEVEL']:g}",
        f"VVG3 vg3 0 {bias['VG3']:g}",
        replica("MP2", fets, "vbp", "vddb", "vddb"), f"IVBP vbp 0 {bias['IMP2'] / nf['MP2']:g}",
        # trim references: itrim > 0 draws out of v3 (MTN), < 0 feeds into v3 (MTP); set by alter
        "ITN vddb vtn 0", replica("MTN", fets, "vtn", "0", "0"),
        replica("MTP", fets, "vtp", "vddb", "vddb"), "ITP vtp 0 0",
        # leakage path so an unused trim gate stays defined (1 G: 1 nA at 1 V)
        "RTNL vtn 0 1e9", "RTPL vtp vddb 1e9",
    ]
    return "\n".join(lines) + "\n"


def sizes_copy() -> tuple[dict, dict, dict]:
    return copy.deepcopy(FETS), copy.deepcopy(PASSIVES), copy.deepcopy(BIAS)
