"""iso_dummies: dummy poly on odd devices, in one isolated-p-well group with holes of
different heights.

    python tests/cases/iso_dummies.py   -> build/isowell/iso_dummies/iso_dummies.gds

  M1 sky130_fd_pr__nfet_01v8_lvt 1 x 1.0 um, L 0.15, nf 1: dummies as near as poly.4 allows
     (the gate bar of an nf = 1 device is wider than the gate: nearest poly-to-poly case)
  M2 sky130_fd_pr__nfet_01v8     1 x 1.0 um, L 1.0,  nf 1: dummies on the gate pitch
  M3 sky130_fd_pr__nfet_01v8_lvt 3 x 2.0 um, L 0.15, nf 3: dummies on the gate pitch
Bodies on sources (met1 to each p-tap ring); pins on met2: D1 G1 S1 D2 G2 S2 D3 G3 S3 VDD.
Schematic (LVS): SCH below.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from iso_pair import OUT, I, P, _pad_h, _pad_v, _pin_via, kdb  # type: ignore  # noqa: E402

TOP = "iso_dummies"
SCH = """.subckt iso_dummies D1 G1 S1 D2 G2 S2 D3 G3 S3 VDD
XM1 D1 G1 S1 S1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XM2 D2 G2 S2 S2 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XM3 D3 G3 S3 S3 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=3 m=1
.ends
"""


def draw(layout: kdb.Layout, top: str = TOP) -> dict:
    cell = layout.create_cell(top)
    m1 = P.nfet_lvt(layout, 1.0, 0.15, nf=1, name="M1")
    m2 = P.nfet(layout, 1.0, 1.0, nf=1, name="M2")
    m3 = P.nfet_lvt(layout, 2.0, 0.15, nf=3, name="M3")
    I.dummy_poly(layout, m2, on_pitch=True)
    I.dummy_poly(layout, m3, on_pitch=True)
    grp = I.iso_group(layout, [(m1, "S1"), (m2, "S2"), (m3, "S3")], name="iso_123", dummies=True)
    g = grp.place(cell, 0, 0)
    for i, m in enumerate(("M1", "M2", "M3"), 1):
        s_bar, ring_b = g.box(f"{m}.S"), g.box(f"{m}.B")
        cx = P.snap_down(s_bar.center().x)
        P.rect(cell, "met1", kdb.Box(cx - 200, ring_b.bottom, cx + 200, s_bar.top))
        _pin_via(cell, _pad_h(s_bar), f"S{i}")
        _pin_via(cell, _pad_h(g.box(f"{m}.G")), f"G{i}")
        try:
            P.pin(cell, "met2", g.box(f"{m}.D", "met2"), f"D{i}")
        except KeyError:
            _pin_via(cell, _pad_v(g.box(f"{m}.D")), f"D{i}")
    _pin_via(cell, _pad_h(g.box("VDD")), "VDD")
    return {"top": cell, "group": g, "group_dev": grp}


def build_with_info():
    ly = kdb.Layout()
    ly.dbu = 0.001
    out = draw(ly)
    out["layout"] = ly
    d = OUT / TOP
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{TOP}.gds"
    ly.write(str(gds))
    return gds, TOP, out


def build():
    gds, top, _ = build_with_info()
    return gds, top


if __name__ == "__main__":
    print(build())
