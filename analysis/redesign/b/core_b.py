"""Strategy B sizing of the issue-6 redesign study: C1, C2 large against the node parasitics.

Topology as analysis/redesign/core.py (stacked input stage M4 on M7 through e, body ties,
long-L M2/M6/M9, trim at v3, fixed gate reference of M3, slow port DC loop through the M9
divider), single band (no M4B/M7B section: the C1 range alone spans 40-80 nH and the port
keeps less capacitance).  The netlist reuses core.fet_line / core.render_bias.

Scaling: Leq = C1 (gm2 + gm3 + 2 gm5) / (2 gm2 gm3 gm7) ~ 30 nH/pF, so C1 is 1.3-2.7 pF;
eq. 5's Rloss = 0 needs C1/C2 = gm2 (gm2 + gm3) / (gm5 (gm2 - gm3)) ~ 2-3 with gm3 ~ 0.4 gm2,
gm5 ~ gm2, so C2 is 0.5-1.1 pF: both well above the 0.1-0.3 pF node capacitances.
"""
from __future__ import annotations

import copy

from analysis.redesign import core

NFET_L, PFET_L = core.NFET_L, core.PFET_L

# name: (model, drain, gate, source, body, W_total um, L um, nf)
FETS = {
    "M1":   (NFET_L, "v1", "g1", "vss", "vss", 64.0, 0.15, 16),
    "M2":   (NFET_L, "v2", "vb2", "v1", "v1", 120.0, 0.25, 24),
    "M3":   (PFET_L, "vss", "g3", "v2", "v2", 120.0, 0.35, 24),
    "M5":   (NFET_L, "vdd", "vdd", "v3", "v3", 40.0, 0.15, 10),
    "M6":   (NFET_L, "v4", "g6", "vss", "vss", 120.0, 0.25, 24),
    "M9":   (NFET_L, "v3", "g9", "v4", "v4", 120.0, 0.25, 24),
    "M4":   (NFET_L, "in", "v2", "e", "e", 64.0, 0.15, 16),
    "M7":   (NFET_L, "e", "v4", "vss", "vss", 320.0, 0.15, 64),
    "MP2":  (PFET_L, "v2", "vbp", "vdd", "vdd", 100.0, 0.35, 20),
    "MPI":  (PFET_L, "in", "vbp", "vdd", "vdd", 190.0, 0.35, 38),
    # band 2: a switched extra port current; the port DC loop makes M7 carry it, so gm7 rises
    "MPIB": (PFET_L, "in", "vbp", "pswn", "vdd", 80.0, 0.35, 16),
    "MPSW": (PFET_L, "pswn", "bandn", "vdd", "vdd", 60.0, 0.35, 12),
    "MTN":  (NFET_L, "v3", "vtn", "vss", "vss", 10.0, 0.5, 10),
    "MTP":  (PFET_L, "v3", "vtp", "vdd", "vdd", 20.0, 0.5, 10),
}
CC = 5e-12          # ideal AC couplings of this study (MiM in a schematic)
PASSIVES = {
    "CC1": ("g1", "v3", CC),
    "CC6": ("g6", "v1", CC),
    "CC3": ("in", "g3", CC),
    "RB1": ("vbn1", "g1", 200e3),
    "RB6": ("vbn6", "g6", 200e3),
    "RB3": ("vg3", "g3", 200e3),
    "CC9": ("g9", "v2", CC),
    "RT9": ("in", "g9", 140e3),     # g9 = 0.72 V(in) + 0.28 VDD: the slow port DC loop
    "RU9": ("vdd", "g9", 360e3),
}
PINS = ("in", "vdd", "vss", "vbn1", "vbn6", "vb2", "vbp", "vg3", "vtn", "vtp", "bandn")
C1_DEFAULT, C2_DEFAULT = 2.0e-12, 0.8e-12
BIAS = {
    "I1": 600e-6,
    "I6": 600e-6,
    "IMP2": 800e-6,      # MP2 = I2 + I3; MPI = MP2 by width ratio
    "V1_LEVEL": 0.30,
    "VG3": 0.50,
}


def render_subckt(fets: dict | None = None, passives: dict | None = None) -> str:
    fets = FETS if fets is None else fets
    passives = PASSIVES if passives is None else passives
    out = [f".subckt gyrator_core_b {' '.join(PINS)} c1={C1_DEFAULT:g} c2={C2_DEFAULT:g}",
           "* C1 (v2-v1) sets Leq, C2 (v2-v3) sets Rloss: ideal caps, continuous values",
           "C1 v2 v1 {c1}", "C2 v2 v3 {c2}"]
    out += [core.fet_line(n, spec) for n, spec in fets.items()]
    out += [f"{n} {a} {b} {v:g}" for n, (a, b, v) in passives.items()]
    out.append(".ends gyrator_core_b")
    return "\n".join(out) + "\n"


REPLICA_SHRINK = 1   # replicas are one finger of the core device (2 tried: the narrower replica shifts Vth and the mirror ratio)


def render_bias(fets: dict | None = None, bias: dict | None = None) -> str:
    """core.render_bias with replicas of W/(nf REPLICA_SHRINK) at the same current density."""
    fets = FETS if fets is None else fets
    shrunk = {n: (*f[:7], f[7] * REPLICA_SHRINK) if n in ("M1", "M2", "M6", "MP2") else f
              for n, f in fets.items()}
    return core.render_bias(shrunk, BIAS if bias is None else bias)


def sizes_copy() -> tuple[dict, dict, dict]:
    return copy.deepcopy(FETS), copy.deepcopy(PASSIVES), copy.deepcopy(BIAS)
