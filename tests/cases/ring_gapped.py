"""Ring check fault: the testcell with a 0.5 um gap cut through one guard ring.

build(ring, layers): ring "M1" (around the nfet) or "C1" (around the MiM); the gap is cut
in the middle of the ring's left side through `layers`:
  "all"  -> tap, psdm, licon, li, mcon, met1 (the whole ring is open)
  "met1" -> met1 only (tap and li stay closed: the supply ring is still open)
"""
from __future__ import annotations

import sys

from _common import P, cut, kdb, new_layout, write  # type: ignore  # noqa: E402

from layout import testcell  # noqa: E402

LAYERS = {"all": ["tap", "psdm", "licon", "li", "mcon", "met1"], "met1": ["met1"]}


def build(ring: str = "M1", layers: str = "all"):
    top = f"case_ring_gapped_{ring}_{layers}"
    ly = new_layout()
    out = testcell.draw(ly, top=top)
    placed = out["rings"][0 if ring == "M1" else 1]
    rc = placed.device.cell
    left = placed.device.terms["B"][2].box   # "B" sides: bottom, top, left, right
    y = left.center().y
    gap = kdb.Box(left.left - P.um(0.5), y - P.um(0.25), left.right + P.um(0.5), y + P.um(0.25))
    cut(rc, gap, LAYERS[layers])
    return write(ly, top)


if __name__ == "__main__":
    a = sys.argv[1:]
    print(build(*(a or [])))
