"""Study C sizes of the issue-6 redesign core (schematic level).

TOPOLOGY STATUS (final, 07:30): SETTLED -- devices, nets, pins and sizes are the final study-C core
(build/redesign_c/final/study_c.json: every issue-6 row met at the six conditions; README.md).
  - study B's core (stacked input stage M4 on M7 through e, body ties, M1/M6/M3/M9 gates AC-coupled,
    slow port DC loop through the RT9/RU9 divider, trim MTN/MTP at v3, fixed gate reference vg3);
  - every coupling a cap_mim_m3_1 (top plate = first node), every resistor a res_xhigh_po_0p35
    (body vss), the bias-line bypasses INSIDE the core as MOS caps (MCB2 nfet on vb2 to vss, MCBP and
    MCBB pfet_lvt on vbp / vbpb to vdd);
  - band 2 = MPIB (pfet, drain on e, NOT on the port) on its own gate line vbpb, made by the in-core
    diode MRB (one finger of MPIB) whose reference current runs through the nfet band switch MSWB
    (gate = pin band) to pin ibb, where the bias block (bench: an ideal current into a one-finger nfet
    mirror) sinks it.  band = 0: MSWB off, MRB carries nothing, vbpb rises to vdd, MPIB off.
  - C1 (v2-v1) and C2 (v2-v3) are the banks (ideal, continuous here); C2 in series with RS2 = 400 ohm
    (C2 bank -> RS2 -> v3), C1 direct.
  - pins changed against study B: bandn -> band (nfet switch gate, active high) and the new ibb (band-2 reference
    current sink, from the bias block).

Format as analysis/redesign/b/core_b.py:
  FETS      name: (model, drain, gate, source, body, W_total um, L um, nf)   -- MOS caps are FETs too
  PASSIVES  name: (a, b, value, realisation)   realisation "mim" (sky130_fd_pr__cap_mim_m3_1, a = c0 =
            top plate, b = c1 = bottom plate, square, side from the value) or "xhpo"
            (sky130_fd_pr__res_xhigh_po_0p35, body vss, L from the value)
  BIAS      bench-side references (bias emulation: ideal currents into one-finger replicas, vg3)
  PINS      subckt pin order
C1 and C2 stay ideal and continuous in the study, with an optional series resistance (the bank
switches): subckt parameters c1, c2, rs1, rs2.
"""
from __future__ import annotations

import copy
import math

from analysis.redesign import core

NFET_L, PFET_L, NFET = core.NFET_L, core.PFET_L, core.NFET
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHPO = "sky130_fd_pr__res_xhigh_po_0p35"

# name: (model, drain, gate, source, body, W_total um, L um, nf)
FETS = {
    "M1":   (NFET_L, "v1", "g1", "vss", "vss", 64.0, 0.15, 16),
    "M2":   (NFET_L, "v2", "vb2", "v1", "v1", 120.0, 0.25, 24),
    "M3":   (PFET_L, "vss", "g3", "v2", "v2", 120.0, 0.35, 24),
    "M5":   (NFET_L, "vdd", "vdd", "v3", "v3", 40.0, 0.15, 10),
    # M6 nf 24 -> 6 (W, L kept: 20 um fingers): the bench's vbn6 reference is one finger of M6 (I6 / nf into it);
    # a 20/0.25 reference has ~half the Vth mismatch of 5/0.25, and the floating-capacitor mode's 50-ohm margin
    # hangs on the M6 current (analysis/redesign/robust/README.md, sections 1 and 4: MC 39/40 quick)
    "M6":   (NFET_L, "v4", "g6", "vss", "vss", 120.0, 0.25, 6),
    "M9":   (NFET_L, "v3", "g9", "v4", "v4", 120.0, 0.25, 24),
    "M4":   (NFET_L, "in", "v2", "e", "e", 64.0, 0.15, 16),
    "M7":   (NFET_L, "e", "v4", "vss", "vss", 480.0, 0.15, 96),
    "MP2":  (PFET_L, "v2", "vbp", "vdd", "vdd", 100.0, 0.35, 20),
    "MPI":  (PFET_L, "in", "vbp", "vdd", "vdd", 130.0, 0.35, 26),
    # band 2: extra M7 current fed into e (off the port: no port capacitance, VSD ~1.3 V)
    "MPIB": (PFET_L, "e", "vbpb", "vdd", "vdd", 114.29, 0.5, 16),
    "MRB":  (PFET_L, "vbpb", "vbpb", "vdd", "vdd", 7.14, 0.5, 1),     # diode, one finger of MPIB
    "MSWB": (NFET, "vbpb", "band", "ibb", "vss", 2.0, 0.15, 1),      # THE band switch (nfet)
    "MTN":  (NFET_L, "v3", "vtn", "vss", "vss", 10.0, 0.5, 10),
    "MTP":  (PFET_L, "v3", "vtp", "vdd", "vdd", 20.0, 0.5, 10),
    # bias-line bypass inside the core (MOS caps: gate on the line, d/s/b on the rail)
    "MCB2": (NFET, "vss", "vb2", "vss", "vss", 700.0, 4.0, 70),        # ~20 pF at vb2 ~0.9 V
    "MCBP": (PFET_L, "vdd", "vbp", "vdd", "vdd", 1000.0, 4.0, 100),   # ~20 pF at VSG ~0.55-0.75 V
    "MCBB": (PFET_L, "vdd", "vbpb", "vdd", "vdd", 500.0, 4.0, 50),    # ~10 pF on vbpb
}
CC = 5e-12          # 49.85 um square cap_mim_m3_1: 2 fF/um2 x (W + 0.15)(L + 0.15) = 5.0 pF
# (top = c0, bottom = c1): every BOTTOM plate (met3, its substrate parasitic, ~0.1 pF at this size, not in the
# device model) goes on the gate side, so v1 / v2 / v3 and the port carry none of it; on a gate it only divides
# the AC drive by ~2 % (absorbed by the trim).  The study's MiM model is a plain C: the orientation does not
# change the figures here.
PASSIVES = {
    "CC1": ("v3", "g1", CC, "mim"),
    "CC6": ("v1", "g6", CC, "mim"),
    "CC3": ("in", "g3", CC, "mim"),
    "CC9": ("v2", "g9", CC, "mim"),
    "RB1": ("vbn1", "g1", 200e3, "xhpo"),
    "RB6": ("vbn6", "g6", 200e3, "xhpo"),
    "RB3": ("vg3", "g3", 200e3, "xhpo"),
    "RT9": ("in", "g9", 140e3, "xhpo"),   # g9 = 0.72 V(in) + 0.28 VDD: the slow port DC loop
    "RU9": ("vdd", "g9", 360e3, "xhpo"),
}
PINS = ("in", "vdd", "vss", "vbn1", "vbn6", "vb2", "vbp", "vg3", "vtn", "vtp", "band", "ibb")
C1_DEFAULT, C2_DEFAULT = 2.0e-12, 0.8e-12
# the C2 bank sits in series with RS2 (one resistor between the bank and v3, plus the switches' Ron):
# it damps the floating-capacitor mode, so the trim can sit nearer the flat point (Leq change 13.6 -> 8.3 %
# at ff 1.8 V, 40 nH).  C1's series resistance (its switches) is RS1 (study value 0; checked at 50 ohm).
RS1_OHM, RS2_OHM = 0.0, 400.0
BIAS = {"I1": 600e-6, "I6": 520e-6, "IMP2": 800e-6, "V1_LEVEL": 0.30, "VG3": 0.50}
# band code -> control pin levels ("vdd" or 0)
BAND_PINS = {1: {"band": 0}, 2: {"band": "vdd"}}
I_BAND_REF = 50e-6
EXTRA_BIAS = [
    "* band-2 reference: ideal current into a one-finger nfet mirror whose output sinks pin ibb",
    f"IREFB vddb nrefb {I_BAND_REF:g}", "XRNB nrefb nrefb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1",
    "XMNB ibb nrefb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1"]
# what the study relies on (build/redesign_c/final/study_c.json, the 18 points of the six conditions):
# C1 0.592-4.145 pF; C2 at Rloss -10 / +10 ohm 95 fF-1.234 pF (the bank must span at least this, continuous here)
C_RANGE = dict(c1_min=0.59e-12, c1_max=4.15e-12, c2_min=95e-15, c2_max=1.24e-12)
# the trim (DC current out of v3; < 0: fed into v3) at the chosen points: -57.8 (ff 1.8 V) .. +18.5 uA (ss 1.62 V);
# the map (and the Idd row) covers -120..+60 uA at every condition and band
TRIM_RANGE_A = (-57.8e-6, 18.5e-6)
TRIM_MAP_A = (-120e-6, 60e-6)
# band codes used: band 2 for 40 nH at every condition and for 60 nH at tt 1.62 / ss 1.62 / ff 1.8 / ff 1.62 V;
# band 1 for 80 nH everywhere and 60 nH at tt 1.8 / ss 1.8 V.  Idd (map max over the trims): band 1 2.39-2.84 mA,
# band 2 3.29-3.84 mA.
BAND_CODES = (1, 2)


def mim_wl(c: float) -> float:
    """Square cap_mim_m3_1 side (um) for value c: C = 2 fF/um2 (W + 0.15)(L + 0.15)."""
    return round(math.sqrt(c / 2e-15) - 0.15, 2)


def xhpo_l(r: float) -> float:
    """res_xhigh_po_0p35 length (um): tt R ~ 7377 ohm/um L - 250 (design/gyrator_core.yaml)."""
    return round((r + 250.0) / 7377.0, 2)


def passive_line(name: str, spec: tuple) -> str:
    a, b, v, kind = spec
    if kind == "mim":
        s = mim_wl(v)
        return f"X{name} {a} {b} {MIM} W={s:g} L={s:g} MF=1"
    if kind == "xhpo":
        return f"X{name} {a} {b} vss {XHPO} L={xhpo_l(v):g} mult=1"
    if kind == "ideal":
        return f"{name} {a} {b} {v:g}"
    raise ValueError(kind)


def render_subckt(fets=None, passives=None, pins=None, name="gyrator_core_c") -> str:
    fets = FETS if fets is None else fets
    passives = PASSIVES if passives is None else passives
    pins = PINS if pins is None else pins
    out = [f".subckt {name} {' '.join(pins)} c1={C1_DEFAULT:g} c2={C2_DEFAULT:g} "
           f"rs1={max(RS1_OHM, 1e-3):g} rs2={max(RS2_OHM, 1e-3):g}",
           "* C1 (v2-v1), C2 (v2-v3): ideal study caps with a series resistance (the bank switch)",
           "C1 v2 c1s {c1}", "RS1 c1s v1 {rs1}", "C2 v2 c2s {c2}", "RS2 c2s v3 {rs2}"]
    out += [core.fet_line(n, spec) for n, spec in fets.items()]
    out += [passive_line(n, spec) for n, spec in passives.items()]
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def render_bias(fets=None, bias=None, extra=None) -> str:
    fets = FETS if fets is None else fets
    txt = core.render_bias(fets, BIAS if bias is None else bias)
    return txt + "\n".join(EXTRA_BIAS if extra is None else extra) + "\n"


def sizes_copy():
    return copy.deepcopy(FETS), copy.deepcopy(PASSIVES), copy.deepcopy(BIAS)
