"""LVS fault on the full core: the drain of M5 opened.  M5's drain (and gate) reach vdd through
the met2 supply strap from its drain strap up to the n-tap ring (layout/gyrator_core.py); the
strap is cut between the drain strap and the gate strap, so the drain is a net of its own while
the gate stays on vdd.  The cut removes met2 only inside the strap's x-range, in a window where
the strap is the only met2 (no other route is touched).  Layout 17 nets against 16."""
from __future__ import annotations

from _common import P, cell_build, kdb  # type: ignore

from layout import gyrator_core as G  # noqa: E402

TOP = "case_core_m5_drain_open"
DEVICE = "M5"
WINDOW = 200    # nm, height of the cut


def build():
    ly = kdb.Layout()
    ly.dbu = 0.001
    b = G.draw(ly, G.load(), top=TOP)
    bar = b.supply_straps[(DEVICE, 0)]
    fet = b.fets[DEVICE][0]
    d_top, g_bot = fet.box("D", "met2").top, fet.box("G").bottom
    if not (bar.bottom < d_top < g_bot < bar.top):
        raise RuntimeError("unexpected geometry: the supply strap does not run from D up past G")
    cell = b.top
    cell.flatten(-1, True)
    li = P.layer_index(ly, "met2")
    m2 = kdb.Region(cell.shapes(li)).merged()
    for y in range(d_top + 100, g_bot - 100 - WINDOW + 1, 5):
        win = kdb.Box(bar.left, y, bar.right, y + WINDOW)
        near = m2 & kdb.Region(win.enlarged(300, 0))
        if near.area() == win.area():        # only the strap itself in and beside the window
            break
    else:
        raise RuntimeError("no window on the strap free of other met2")
    cut = m2 - kdb.Region(win)
    cell.shapes(li).clear()
    cell.shapes(li).insert(cut)
    gds = cell_build(TOP) / f"{TOP}.gds"
    ly.write(str(gds))
    return gds, TOP


if __name__ == "__main__":
    print(build())
