"""LVS fault on the full sign-off test cell gyrator_core_v1 (the old core, layout/gyrator_core_v1.py):
the drain of M5 opened.  Every via1 cut under M5's met2 drain
strap is removed, so M5's drain fingers (met1 columns) no longer reach the strap and the vdd net
it is routed to: the drain becomes nets of its own while gate and source stay connected.
Independent of where the router or the supply straps reach the strap."""
from __future__ import annotations

from _common import P, cell_build, kdb  # type: ignore

from layout import gyrator_core_v1 as G  # noqa: E402

TOP = "case_core_v1_m5_drain_open"
DEVICE = "M5"


def build():
    ly = kdb.Layout()
    ly.dbu = 0.001
    b = G.draw(ly, G.load(), top=TOP)
    straps = [pl.box("D", "met2") for pl in b.fets[DEVICE]]
    cell = b.top
    cell.flatten(-1, True)
    li = P.layer_index(ly, "via")
    vias = kdb.Region(cell.shapes(li))
    under = kdb.Region()
    for s in straps:
        under += vias & kdb.Region(s)
    if under.is_empty():
        raise RuntimeError("no via1 under M5's drain strap: the fault would not be planted")
    cell.shapes(li).clear()
    cell.shapes(li).insert(vias - under)
    gds = cell_build(TOP) / f"{TOP}.gds"
    ly.write(str(gds))
    return gds, TOP


if __name__ == "__main__":
    print(build())
