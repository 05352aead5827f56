# candidates relative to design/gyrator_core.yaml (read by run.py / sens.py)
# devices: {name: (W_total um, L um, nf)} or ("scale", W x, L x, nf x); margin: maps' 50-ohm margin (ohm)
CANDIDATES = {
    "sbase": {},
    # the M6 bias reference (vbn6 replica = one finger of M6) 4x / 3x larger: fewer, wider fingers
    "m6nf6": dict(devices={"M6": (120, 0.25, 6)}),
    "m6nf8": dict(devices={"M6": (120, 0.25, 8)}),
    # the same and the M1 reference (vbn1) 2x
    "m6nf8_m1nf8": dict(devices={"M6": (120, 0.25, 8), "M1": (64, 0.15, 8)}),
    # M5 tracks M6 (same L, current density): gm6/gm5 independent of I6
    "m5track": dict(devices={"M5": (120, 0.25, 24)}),
    "m5L25": dict(devices={"M5": (64, 0.25, 16)}),
}
CANDIDATES.update({
    "margin0": dict(margin=0.0),
    "margin20": dict(margin=-20.0),
})
CANDIDATES.update({
    "m6nf6_m20": dict(devices={"M6": (120, 0.25, 6)}, margin=-20.0),
    "m6nf6_m1nf8_m25": dict(devices={"M6": (120, 0.25, 6), "M1": (64, 0.15, 8)}, margin=-25.0),
})
# (c) the AC couplings' high-pass corner (CC 5 pF with RB 200 k: 0.16 MHz) raised by a smaller RB1/RB6
# (xhigh_po 0.35 um: R ~ 7.38 kohm/um x (L - 0.04 um), fitted on the committed RB/RT9/RU9 lengths)
CANDIDATES.update({
    "rb20k": dict(edits=[(r"^(XRB[16] \S+ \S+ vss sky130_fd_pr__res_xhigh_po_0p35) L=27.14", r"\1 L=2.75")]),
    "rb5k": dict(edits=[(r"^(XRB[16] \S+ \S+ vss sky130_fd_pr__res_xhigh_po_0p35) L=27.14", r"\1 L=0.72")]),
    # (c) a poly resistor in series with C2 (v3 side): res_generic_po 48 ohm/sq
    "rs2_300": dict(edits=[(r"^XC2 v2 v3 ", "XC2 v2 c2r "), (r"^\.ends", "XRS2 c2r v3 sky130_fd_pr__res_generic_po W=1 L=6.25\n.ends")]),
})
# ---- core C (design/gyrator_core.yaml of 07:50-07:56: RS2 400 ohm in series with C2, M7 480 um, band by MPIB into e)
CANDIDATES.update({
    "c_base": {},
    "c_m20": dict(margin=-20.0),
    "c_m10": dict(margin=-10.0),
})
CANDIDATES.update({
    "c_m0": dict(margin=0.0),
    "c_m6nf6_m10": dict(devices={"M6": (120, 0.25, 6)}, margin=-10.0),
    "c_m6nf6_m20": dict(devices={"M6": (120, 0.25, 6)}, margin=-20.0),
    # RS2 (res_high_po_2p85) L 2.25 -> 3.4 um: ~400 -> ~600 ohm
    "c_rs600_m10": dict(edits=[(r"^(XRS2 c2s v3 vss sky130_fd_pr__res_high_po_2p85) L=2.25", r"\1 L=3.4")], margin=-10.0),
    "c_rs600_m20": dict(edits=[(r"^(XRS2 c2s v3 vss sky130_fd_pr__res_high_po_2p85) L=2.25", r"\1 L=3.4")], margin=-20.0),
})
CANDIDATES.update({
    "c_m10_official": dict(margin=-10.0),      # same as c_m10; MC with mc.py's own pole fits (no --quick)
})
CANDIDATES.update({
    "c_m10_ns": dict(margin=-10.0),     # c_m10, MC with the maps' .nodeset op seed in the header
    "c_base_ns": {},                    # c_base, the same
})
# the rows at the other conditions for c_m10 (same candidate, one folder per condition run)
for _k in ("tt18", "ss162", "ff18", "ss18", "ff162"):
    CANDIDATES[f"c_m10_{_k}"] = dict(margin=-10.0)
    CANDIDATES[f"c_base_{_k}"] = {}
for _k in ("tt18", "ss162", "ff18", "ss18", "ff162"):
    CANDIDATES[f"c_m6nf6_m20_{_k}"] = dict(devices={"M6": (120, 0.25, 6)}, margin=-20.0)
# M6 nf 24 -> 6 alone (margin as committed, -40 ohm)
CANDIDATES["c_m6nf6"] = dict(devices={"M6": (120, 0.25, 6)})
for _k in ("tt18", "ss162", "ff18", "ss18", "ff162"):
    CANDIDATES[f"c_m6nf6_{_k}"] = dict(devices={"M6": (120, 0.25, 6)})
CANDIDATES["c_m6nf6_off"] = dict(devices={"M6": (120, 0.25, 6)})   # c_m6nf6, MC with mc.py pole fits
