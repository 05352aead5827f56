"""iso_pair: two nfet_01v8_lvt in one isolated-p-well group (layout/isowell.py), bodies on their
sources, beside a substrate nfet_01v8 in a p-tap guard ring on VSS.

    python tests/cases/iso_pair.py [dnw_in] [dummies 0/1]
        -> build/isowell/<top>/<top>.gds   (top "iso_pair", or "iso_pair_dnw1p00" etc.)

Devices (the LVS schematic is in tests/test_isowell.py):
  MA sky130_fd_pr__nfet_01v8_lvt 4 x 1.0 um, L 0.15, nf 4, body = its p-well (net SA)
  MB sky130_fd_pr__nfet_01v8_lvt 2 x 1.0 um, L 0.15, nf 2, body = its p-well (net SB)
  MC sky130_fd_pr__nfet_01v8     2 x 1.0 um, L 0.15, nf 2, in the substrate (body VSS)
Each source strap is joined on met1 to its own p-tap ring.  Pins on met2 (primitives.pin):
DA GA SA DB GB SB DC GC SC, VDD (on the n-tap ring), VSS (on the substrate ring).
Parameters (planted faults): dnw_in (DNW under the ring from the hole edge; 1.00 fails
nwell.6 / nwell.5a,7), dummies (dummy poly at both ends of MA and MB).
"""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import klayout.db as kdb  # noqa: E402

from layout import isowell as I  # noqa: E402
from layout import primitives as P  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

TOP = "iso_pair"
OUT = BUILD / "isowell"
RING_MARGIN = 0.3      # substrate fet bbox to its guard ring keep-out box (um)
PINS = ["DA", "GA", "SA", "DB", "GB", "SB", "DC", "GC", "SC", "VDD", "VSS"]


def top_name(dnw_in: float = I.DNW_IN, dummies: bool = True) -> str:
    t = TOP
    if abs(dnw_in - I.DNW_IN) > 1e-9:
        v = f"{dnw_in:.3f}"
        t += "_dnw" + (v[:-1] if v.endswith("0") else v).replace(".", "p")
    if not dummies:
        t += "_nodummy"
    return t


def _pad_h(b: kdb.Box, half: int = 200) -> kdb.Box:
    """Via landing box in the middle of a horizontal met1 bar (long side along x)."""
    cx = P.snap_down(b.center().x)
    return kdb.Box(cx - half, b.bottom, cx + half, b.top)


def _pad_v(b: kdb.Box, half: int = 200) -> kdb.Box:
    """Via landing box in the middle of a vertical met1 column (long side along y)."""
    cy = P.snap_down(b.center().y)
    return kdb.Box(b.left, cy - half, b.right, cy + half)


def _pin_via(cell: kdb.Cell, box: kdb.Box, net: str) -> kdb.Box:
    pad = P.via_stack(cell, box, "met1", "met2")["met2"]
    P.pin(cell, "met2", pad, net)
    return pad


def draw(layout: kdb.Layout, top: str = TOP, dnw_in: float = I.DNW_IN, dummies: bool = True) -> dict:
    cell = layout.create_cell(top)
    ma = P.nfet_lvt(layout, 1.0, 0.15, nf=4, name="MA")
    mb = P.nfet_lvt(layout, 1.0, 0.15, nf=2, name="MB")
    grp = I.iso_group(layout, [(ma, "SA"), (mb, "SB")], name="iso_AB", dummies=dummies,
                      dnw_in=dnw_in, check=dnw_in >= I.DNW_IN)
    g = grp.place(cell, 0, 0)

    for m, tag in (("MA", "A"), ("MB", "B")):
        s_bar = g.box(f"{m}.S")
        ring_b = g.box(f"{m}.B")            # bottom side of its p-tap ring
        cx = P.snap_down(s_bar.center().x)
        P.rect(cell, "met1", kdb.Box(cx - 200, ring_b.bottom, cx + 200, s_bar.top))   # body = source
        _pin_via(cell, _pad_h(s_bar), f"S{tag}")
        _pin_via(cell, _pad_h(g.box(f"{m}.G")), f"G{tag}")
        try:
            P.pin(cell, "met2", g.box(f"{m}.D", "met2"), f"D{tag}")
        except KeyError:
            _pin_via(cell, _pad_v(g.box(f"{m}.D")), f"D{tag}")
    _pin_via(cell, _pad_h(g.box("VDD")), "VDD")

    # substrate nfet + guard ring, the ring's tap exactly at the group's "diff" keep-out
    mc_dev = P.nfet(layout, 1.0, 0.15, nf=2, name="MC")
    ko = I.keepout(g, "diff")
    m = P.um(RING_MARGIN)
    ring_out = P.um(0.34) + P.RULES["sdm_enc"]
    b = mc_dev.bbox()
    x = ko.right + ring_out + m - b.left
    y = g.box("MA.S").bottom - mc_dev.box("S").bottom
    mc = mc_dev.place(cell, x, y, dbu=True)
    ring = P.ptap_ring(layout, mc.bbox().enlarged(m, m), width=0.34, name="MC_ring").place(cell, 0, 0)
    _pin_via(cell, _pad_h(mc.box("S")), "SC")
    _pin_via(cell, _pad_h(mc.box("G")), "GC")
    _pin_via(cell, _pad_v(mc.box("D")), "DC")
    _pin_via(cell, _pad_h(ring.box("B")), "VSS")
    return {"top": cell, "group": g, "group_dev": grp, "mc": mc, "ring": ring}


def build_with_info(dnw_in: float = I.DNW_IN, dummies: bool = True, top: str | None = None):
    """Write build/isowell/<top>/<top>.gds; returns (gds, top, draw() result)."""
    top = top or top_name(dnw_in, dummies)
    ly = kdb.Layout()
    ly.dbu = 0.001
    out = draw(ly, top=top, dnw_in=dnw_in, dummies=dummies)
    out["layout"] = ly          # keeps the cells alive for the caller
    d = OUT / top
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{top}.gds"
    ly.write(str(gds))
    return gds, top, out


def build(dnw_in: float = I.DNW_IN, dummies: bool = True, top: str | None = None):
    gds, top, _ = build_with_info(dnw_in, dummies, top)
    return gds, top


if __name__ == "__main__":
    a = sys.argv[1:]
    print(build(float(a[0]) if a else I.DNW_IN, bool(int(a[1])) if len(a) > 1 else True))
