"""LVS fault on the full sign-off test cell gyrator_core_v1 (the old core, layout/gyrator_core_v1.py):
the drain of M5 opened.  Every via1 cut under M5's met2 drain
strap is removed, so M5's drain fingers (met1 columns) no longer reach the strap and the vdd net
it is routed to: the drain becomes nets of its own while gate and source stay connected.
Independent of where the router or the supply straps reach the strap."""
from __future__ import annotations

from _common import kdb, open_under  # type: ignore

from layout import gyrator_core_v1 as G  # noqa: E402

TOP = "case_core_v1_m5_drain_open"
DEVICE = "M5"


def build():
    ly = kdb.Layout()
    ly.dbu = 0.001
    b = G.draw(ly, G.load(), top=TOP)
    straps = [pl.box("D", "met2") for pl in b.fets[DEVICE]]
    return open_under(ly, b.top, straps, TOP, f"{DEVICE}'s drain strap")


if __name__ == "__main__":
    print(build())
