"""Test cell for layout/res_poly.res_high_po: one sky130_fd_pr__res_high_po_2p85, L = 2.25 um, in a
closed p-tap ring (the body = substrate = VSS), terminals A, B brought to met2 pins, the ring on a
met2 VSS pin.  GDS under build/res_poly/ (never elsewhere).

build(l=2.25, w=2.85, rules=None, tag="") -> (gds, top);  rules/tag plant a fault (tests only).
SCH_LINE is the kit xschem symbol's LVS line (format "@spiceprefix@name @pinlist
sky130_fd_pr__@model L=@L mult=@mult m=@mult"); schematic(l) writes the one-device .subckt."""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import klayout.db as kdb  # noqa: E402

from layout import primitives as P  # noqa: E402
from layout.res_poly import res_high_po  # noqa: E402

OUT = REPO / "build" / "res_poly"
TOP = "case_res_high_po"
W, L = 2.85, 2.25
PINS = ["A", "B", "VSS"]
SCH_LINE = "XR1 A B VSS sky130_fd_pr__res_high_po_2p85 L={l} mult=1 m=1"


def build(l: float = L, w: float = W, rules: dict | None = None, tag: str = "",
          ring_gap: float | None = None):
    """ring_gap: poly-to-tap distance (um) of the ring (planted-fault cases); default: the ring's
    keep-out box = the resistor's bbox (RPM, its largest layer) + 0.3, the primitives' safe default."""
    top = TOP + tag
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    r = res_high_po(ly, w, l, rules=rules).place(cell, 0, 0)
    # the p-tap ring: Magic poly.9 wants >= 0.48 between the resistor and any diffusion/tap;
    # the tap band starts 0.125 (sdm_enc) outside the keep-out box
    if ring_gap is None:
        keep = r.bbox().enlarged(300, 300)
    else:
        poly = kdb.Region(cell.begin_shapes_rec(P.layer_index(ly, "poly"))).bbox()
        g = P.um(ring_gap) - P.RULES["sdm_enc"]
        keep = poly.enlarged(g, g)
        # the ring's psdm starts at the keep-out box: fill it so that the ring's and the
        # resistor's psdm merge (else psdm.1, 0.38 spacing, fires before poly.9 is reached)
        P.rect(cell, "psdm", keep)
    ring = P.ptap_ring(ly, keep).place(cell, 0, 0)
    for t in "AB":
        b = r.box(t)
        pads = P.via_stack(cell, b, "met1", "met2")
        P.pin(cell, "met2", pads["met2"], t)
    rb = ring.box("B")                                       # bottom side of the ring (met1)
    land = kdb.Box(rb.center().x - 400, rb.bottom, rb.center().x + 400, rb.top)
    pads = P.via_stack(cell, land, "met1", "met2")
    P.pin(cell, "met2", pads["met2"], "VSS")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{top}.gds"
    ly.write(str(gds))
    return gds, top


def schematic(l: float = L, path: Path | None = None, top: str = TOP) -> Path:
    """The LVS netlist (one .subckt, kit-symbol line) with resistor length l."""
    path = Path(path) if path else OUT / f"{top}_L{l:g}.sch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {top}: LVS reference (kit xschem symbol format)\n"
                    f".subckt {top} {' '.join(PINS)}\n{SCH_LINE.format(l=f'{l:g}')}\n.ends\n.end\n")
    return path


if __name__ == "__main__":
    print(build())
