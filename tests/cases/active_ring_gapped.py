"""Ring-check fault on the core layout gyrator_core_active: the outer guard ring cut open (a 2 um gap
through its tap, li and met1 in the middle of its bottom side); every device keeps its own ring."""
from __future__ import annotations

from _common import cut, kdb, new_layout, write  # type: ignore

from layout import gyrator_core_active as G  # noqa: E402

TOP = "case_active_ring_gapped"


def build():
    ly = new_layout()
    b = G.draw(ly, G.load(), top=TOP)
    ring = b.rings["core"]
    band = ring.boxes("B")[0]
    cx = (band.left + band.right) // 2 // 5 * 5
    gap = kdb.Box(cx - 1000, band.bottom - 500, cx + 1000, band.top + 500)
    cut(ring.inst.cell, gap, ["tap", "licon", "li", "mcon", "met1"])
    return write(ly, TOP)


if __name__ == "__main__":
    print(build())
