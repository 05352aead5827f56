"""The rest of the primitive set in one cell, for the core generator's sake: a pfet (nf=3,
L=0.5) in an ntap_ring, an nfet nf=4 (met2 drain strap) and an nfet nf=1 (L=1) in one
ptap_ring, the strap routed to the second gate with wire() on met2 and via_stack() met1->met3.
Both decks must find it clean and the ring check must pass.
"""
from __future__ import annotations

from _common import P, kdb, new_layout, write  # type: ignore  # noqa: E402


def build():
    top = "case_prims_mix"
    ly = new_layout()
    cell = ly.create_cell(top)
    m = P.um(0.3)
    pf = P.pfet(ly, 1.0, 0.5, nf=3).place(cell, 0, 0)
    P.ntap_ring(ly, pf.bbox().enlarged(m, m)).place(cell, 0, 0)
    n4 = P.nfet(ly, 0.42, 0.15, nf=4).place(cell, 8, 0)
    n1 = P.nfet(ly, 1.0, 1.0, nf=1).place(cell, 12, 0)
    g = n1.box("G")
    P.via_stack(cell, kdb.Box(g.left, g.bottom, g.left + 400, g.top), "met1", "met3")
    d = n4.box("D", "met2")
    x_turn = g.left + 200
    P.wire(cell, "met2", [(d.right, d.center().y), (x_turn, d.center().y), (x_turn, g.center().y)],
           300, dbu=True)
    P.ptap_ring(ly, (n4.bbox() + n1.bbox()).enlarged(m, m)).place(cell, 0, 0)
    return write(ly, top)


if __name__ == "__main__":
    print(build())
