"""LVS fault on the core layout gyrator_core_active (layout/gyrator_core_active.py): the drain of M5
opened.  Every via1 cut under M5's met2 drain strap is removed (M5 sits in the isolated-well group,
flattened into it), so its drain fingers no longer reach the strap and the vdd strap on it: the
drain becomes a net of its own while gate and source stay connected."""
from __future__ import annotations

from _common import kdb, open_under  # type: ignore

from layout import gyrator_core_active as G  # noqa: E402

TOP = "case_active_m5_drain_open"
DEVICE = "M5"


def build():
    ly = kdb.Layout()
    ly.dbu = 0.001
    b = G.draw(ly, G.load(), top=TOP)
    pl = b.fets[DEVICE][0]
    straps = [bx for bx in pl.boxes(f"{DEVICE}.D", "met2")]
    return open_under(ly, b.top, straps, TOP, f"{DEVICE}'s drain strap")


if __name__ == "__main__":
    print(build())
