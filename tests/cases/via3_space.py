"""KLayout-only rule: via3.2 (via3 spacing 0.20 um) inside the top-plate via3 array of a MiM.

build(space_nm): a 2x2 um MiM in a p-tap ring with its via3 array at `space_nm`.
  200 = at the limit (both decks clean); 195 = one 5 nm step under: the KLayout deck flags
  via3.2, Magic does not (it merges the cuts of an array into one contact area).
"""
from __future__ import annotations

import sys

from _common import P, new_layout, write  # type: ignore  # noqa: E402


def build(space_nm: int = 200):
    top = f"case_via3_space_{space_nm}"
    ly = new_layout()
    cell = ly.create_cell(top)
    m = P.mim_cap(ly, 2.0, 2.0, rules={"via3_space": space_nm}).place(cell, 0, 0)
    keep = m.bbox().enlarged(P.um(0.3), P.um(0.3))
    P.ptap_ring(ly, keep).place(cell, 0, 0)
    return write(ly, top)


if __name__ == "__main__":
    print(build(int(sys.argv[1]) if len(sys.argv) > 1 else 200))
