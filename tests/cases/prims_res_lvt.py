"""The primitives added for the first core (now the sign-off test cell gyrator_core_v1) in one cell: res_xhigh_po_0p35 serpentines (1 segment;
even and odd segment counts; a length that leaves 5 nm for segment 0), an nfet_01v8_lvt beside a
plain nfet_01v8 in one p-tap ring (LVTN 1.2 um from the non-lvt gates, as the core spaces
them), a pfet_01v8_lvt (L = 0.35) in an n-tap ring, a MiM with its top plate brought to met2
(top_m2).  Every terminal has a met1/met2 pin so Magic writes a .subckt.
EXPECTED lists what Magic must extract: (model, {param: value})."""
from __future__ import annotations

from _common import P, kdb, new_layout, write  # type: ignore

RES = [(27.2, None), (10.005, 4), (5.0, 1), (54.3, 6), (13.0, 3)]
EXPECTED = ([("sky130_fd_pr__res_xhigh_po_0p35", {"l": l}) for l, _ in RES]
            + [("sky130_fd_pr__nfet_01v8_lvt", {"w": 2.0, "l": 0.15})] * 2
            + [("sky130_fd_pr__nfet_01v8", {"w": 2.0, "l": 0.15})] * 2
            + [("sky130_fd_pr__pfet_01v8_lvt", {"w": 1.5, "l": 0.35})] * 3
            + [("sky130_fd_pr__cap_mim_m3_1", {"w": 4.0, "l": 3.0})])


def build():
    top = "case_prims_res_lvt"
    ly = new_layout()
    cell = ly.create_cell(top)
    x = 0
    for k, (l, n) in enumerate(RES):
        r = P.res_xhigh_po_0p35(ly, l, nseg=n, seg_max=6.0)
        pl = r.place(cell, x - r.bbox().left, 0, dbu=True)
        for t in "AB":
            P.pin(cell, "met1", pl.box(t), f"R{k}{t}")
        x = pl.bbox().right + 1500
    m = P.um(0.3)
    y0 = P.um(20)
    n_lvt = P.nfet_lvt(ly, 2.0, 0.15, nf=2).place(cell, 0, y0, dbu=True)
    n_std = P.nfet(ly, 2.0, 0.15, nf=2)
    n_std = n_std.place(cell, n_lvt.bbox().right + P.um(1.2) - n_std.bbox().left, y0, dbu=True)
    P.ptap_ring(ly, (n_lvt.bbox() + n_std.bbox()).enlarged(m, m)).place(cell, 0, 0)
    p_lvt = P.pfet_lvt(ly, 1.5, 0.35, nf=3).place(cell, P.um(14), y0, dbu=True)
    P.ntap_ring(ly, p_lvt.bbox().enlarged(m, m)).place(cell, 0, 0)
    for name, d in (("NL", n_lvt), ("NS", n_std), ("PL", p_lvt)):
        for t in "GS":
            P.pin(cell, "met1", d.box(t), f"{name}{t}")
        P.pin(cell, "met1", d.box("D"), f"{name}D")
    c = P.mim_cap(ly, 4.0, 3.0, tab=2.0, top_m2=True, top_m2_pos=1.0)
    c = c.place(cell, P.um(26), y0, dbu=True)
    P.ptap_ring(ly, c.bbox().enlarged(m, m)).place(cell, 0, 0)
    P.pin(cell, "met2", c.box("CTOP", "met2"), "CT")
    P.pin(cell, "met2", c.box("CBOT", "met2"), "CB")
    return write(ly, top)


if __name__ == "__main__":
    print(build())
