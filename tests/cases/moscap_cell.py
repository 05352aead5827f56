"""Test cell for layout/moscap.mos_cap: the core's MOS-capacitor parts (10 um fingers, L = 4 um).

  * an nfet_01v8 cap, nf = 20 (W 200), in a p-tap ring; T (drain = source) joined to the ring
    (VSS), gate on pin VB2                       -- as MCB2's 20-finger parts
  * two pfet_01v8_lvt caps, nf = 20 and nf = 10, side by side in one n-tap ring; T of both joined
    to each other and to the ring (VDD), gates joined on met1, pin VBPB
                                                 -- as MCBB (W 500 nf 50 = 20 + 20 + 10)
Pins are met2 (via stacks).  GDS under build/moscap/ (never elsewhere).

build(tag="", l=4.0, flat_parts=False) -> (gds, top);  schematic(...) writes the LVS reference .subckt with kit
xschem symbol lines (lvs_format "@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf
m=@mult"): the pfet parts are ONE schematic device of W 300 nf 30 (Netgen adds parallel W)."""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import klayout.db as kdb  # noqa: E402

from layout import primitives as P  # noqa: E402
from layout.moscap import mos_cap  # noqa: E402

OUT = REPO / "build" / "moscap"
TOP = "case_moscap"
WF, L = 10.0, 4.0
PARTS_N = [20]            # nfet_01v8 fingers per part
PARTS_P = [20, 10]        # pfet_01v8_lvt fingers per part
PINS = ["VB2", "VSS", "VBPB", "VDD"]
SCH_LINES = [
    "XMCB2 VSS VB2 VSS VSS sky130_fd_pr__nfet_01v8 L={l} W={wn} nf={nfn} m=1",
    "XMCBB VDD VBPB VDD VDD sky130_fd_pr__pfet_01v8_lvt L={l} W={wp} nf={nfp} m=1",
]
GAP = 500                 # nm between parts' bboxes inside one ring (bbox includes nwell/LVTN)
M = 300                   # nm ring keep-out margin around the parts' bboxes


def _row(ly, cell, parts, kind, lvt, y_bottom, l):
    """Parts left to right, their bboxes' bottom at y_bottom; G and T bars joined on met1.
    Returns (placed list, bbox of the row)."""
    placed = []
    x = 0
    for nf in parts:
        d = mos_cap(ly, kind, WF, l, nf, lvt=lvt)
        p = d.place(cell, x - d.bbox().left, y_bottom - d.bbox().bottom, dbu=True)
        placed.append(p)
        x = p.bbox().right + GAP
    for a, b in zip(placed, placed[1:]):
        for t in ("G", "T"):
            ba, bb = a.box(t), b.box(t)
            P.rect(cell, "met1", kdb.Box(ba.right, max(ba.bottom, bb.bottom), bb.left, min(ba.top, bb.top)))
    box = placed[0].bbox()
    for p in placed[1:]:
        box = box + p.bbox()
    return placed, box


def _tie_t_to_ring(cell, placed, ring):
    """met1 stub (0.5 wide) from the middle of each part's T bar straight down into the ring's
    bottom side."""
    rb = ring.box("B")
    for p in placed:
        t = p.box("T")
        cx = t.center().x
        P.rect(cell, "met1", kdb.Box(cx - 250, rb.bottom, cx + 250, t.top))


def _pin_on(cell, box, name, half=400):
    c = box.center()
    land = kdb.Box(c.x - half, box.bottom, c.x + half, box.top)
    pads = P.via_stack(cell, land, "met1", "met2")
    P.pin(cell, "met2", pads["met2"], name)


def build(tag: str = "", l: float = L, flat_parts: bool = False):
    """flat_parts=True (planted fault): flatten each mos_cap wrapper, so the D = S ties sit in the
    transistor's own cell (Magic then warns "device missing 1 terminal" once per finger)."""
    top = TOP + tag
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    n_parts, n_box = _row(ly, cell, PARTS_N, "n", False, 0, l)
    n_ring = P.ptap_ring(ly, n_box.enlarged(M, M)).place(cell, 0, 0)
    # pfet row 3 um above the p-tap ring (its n-tap ring, nwell = ring + 0.18, well clear)
    p_parts, p_box = _row(ly, cell, PARTS_P, "p", True, n_ring.bbox().top + P.um(3.0) + M + 1000, l)
    p_ring = P.ntap_ring(ly, p_box.enlarged(M, M)).place(cell, 0, 0)
    _tie_t_to_ring(cell, n_parts, n_ring)
    _tie_t_to_ring(cell, p_parts, p_ring)
    if flat_parts:
        for p in n_parts + p_parts:
            p.device.cell.flatten(-1, True)
    _pin_on(cell, n_parts[0].box("G"), "VB2")
    _pin_on(cell, p_parts[0].box("G"), "VBPB")
    _pin_on(cell, n_ring.box("B"), "VSS")
    _pin_on(cell, p_ring.box("B"), "VDD")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{top}.gds"
    ly.write(str(gds))
    return gds, top


def schematic(path: Path | None = None, top: str = TOP, l: float = L, wn: float | None = None,
              wp: float | None = None) -> Path:
    """The LVS reference netlist; wn/wp override the total W (nf follows the parts)."""
    nfn, nfp = sum(PARTS_N), sum(PARTS_P)
    wn = WF * nfn if wn is None else wn
    wp = WF * nfp if wp is None else wp
    path = Path(path) if path else OUT / f"{top}.sch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(s.format(l=f"{l:g}", wn=f"{wn:g}", nfn=nfn, wp=f"{wp:g}", nfp=nfp) for s in SCH_LINES)
    path.write_text(f"* {top}: LVS reference (kit xschem symbol lvs_format)\n"
                    f".subckt {top} {' '.join(PINS)}\n{body}\n.ends\n.end\n")
    return path


if __name__ == "__main__":
    print(build())
