"""Ring check, licon gap: the testcell with one licon-free stretch of `stretch_nm` in a guard ring.

build(ring, stretch_nm): ring "M1" (around the nfet) or "C1" (around the MiM).  The licon
column of the ring's left side is redrawn: two licons stand exactly `stretch_nm` apart (edge
to edge) in the middle of the side, the column's other licons keep their places where they
stay a licon space (0.17) clear of those two, so every other licon-free stretch is at most
0.17 + 0.34 = 0.51 um.  The ring's tap, psdm, li, mcon and met1 stay closed.
  1000 = at the 1.0 um limit of pgflow/ringcheck.py (passes)
  1005 = one 5 nm step past it (fails: "licon-free stretch")
"""
from __future__ import annotations

import sys

from _common import P, kdb, new_layout, write  # type: ignore  # noqa: E402

from layout import testcell  # noqa: E402


def build(ring: str = "M1", stretch_nm: int = 1000):
    if stretch_nm % 5:
        raise ValueError("stretch_nm must sit on the 5 nm grid")
    top = f"case_ring_licon_gap_{ring}_{stretch_nm}"
    ly = new_layout()
    out = testcell.draw(ly, top=top)
    placed = out["rings"][0 if ring == "M1" else 1]     # placed at (0, 0): cell = top coordinates
    rc = placed.device.cell
    side = placed.device.terms["B"][2].box              # "B" sides: bottom, top, left, right
    li = P.layer_index(ly, "licon")
    cuts = [s.box for s in rc.shapes(li).each() if s.is_box()]
    column = [b for b in cuts if side.left <= b.left and b.right <= side.right
              and side.bottom <= b.bottom and b.top <= side.top]
    if len(column) < 4:
        raise RuntimeError(f"{ring}: left side holds {len(column)} licons, too few to plant a stretch")
    lc = P.RULES["licon"]
    space = P.RULES["licon_space"]
    lo_bound = min(b.bottom for b in column)
    hi_bound = max(b.top for b in column)
    y_lo = ((side.bottom + side.top) // 2 - stretch_nm // 2) // 5 * 5   # top of the lower licon
    y_hi = y_lo + stretch_nm                                            # bottom of the upper one
    if y_lo - lc < lo_bound or y_hi + lc > hi_bound:
        raise RuntimeError(f"{ring}: a {stretch_nm} nm stretch does not fit in the left licon column")
    x0, x1 = column[0].left, column[0].right
    kept = [b for b in cuts if b not in column
            or b.top <= y_lo - lc - space or b.bottom >= y_hi + lc + space]
    rc.shapes(li).clear()
    for b in kept + [kdb.Box(x0, y_lo - lc, x1, y_lo), kdb.Box(x0, y_hi, x1, y_hi + lc)]:
        rc.shapes(li).insert(b)
    return write(ly, top)


if __name__ == "__main__":
    a = sys.argv[1:]
    print(build(a[0] if a else "M1", int(a[1]) if len(a) > 1 else 1000))
