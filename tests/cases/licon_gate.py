"""Magic-only rule: licon.11 (diffusion licon to gate 0.055 um) in a 2-finger nfet.

build(space_nm): nfet W=2x1 um, L=0.15, in a p-tap ring, S/D licons `space_nm` from the gates.
  55 = at the limit (both decks clean); 50 = one 5 nm step under: Magic flags licon.11, the
  KLayout deck has no licon-to-gate rule.
"""
from __future__ import annotations

import sys

from _common import P, new_layout, write  # type: ignore  # noqa: E402


def build(space_nm: int = 55):
    top = f"case_licon_gate_{space_nm}"
    ly = new_layout()
    cell = ly.create_cell(top)
    f = P.nfet(ly, 1.0, 0.15, nf=2, rules={"licon_gate": space_nm}).place(cell, 0, 0)
    P.ptap_ring(ly, f.bbox().enlarged(P.um(0.3), P.um(0.3))).place(cell, 0, 0)
    return write(ly, top)


if __name__ == "__main__":
    print(build(int(sys.argv[1]) if len(sys.argv) > 1 else 55))
