"""Rule both decks check: met1 spacing 0.14 um (KLayout m1.2, Magic met1.2).

build(space_nm): two parallel 0.3 um met1 wires, each tied to li by an mcon, `space_nm` apart.
  140 = at the limit (clean); 135 = one 5 nm step under: both decks flag it.
"""
from __future__ import annotations

import sys

from _common import P, kdb, new_layout, write  # type: ignore  # noqa: E402


def build(space_nm: int = 140):
    top = f"case_met1_space_{space_nm}"
    ly = new_layout()
    cell = ly.create_cell(top)
    w, length = 300, 3000
    for i, y0 in enumerate((0, w + space_nm)):
        P.rect(cell, "met1", kdb.Box(0, y0, length, y0 + w))
        x0 = 0 if i == 0 else length - w          # li pads at opposite ends (li.3 is 0.17)
        P.via_stack(cell, kdb.Box(x0, y0, x0 + w, y0 + w), "li", "met1")
    return write(ly, top)


if __name__ == "__main__":
    print(build(int(sys.argv[1]) if len(sys.argv) > 1 else 140))
