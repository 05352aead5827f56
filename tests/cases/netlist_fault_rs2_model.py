"""Schematic-netlist fault (gyrator_core LVS netlist): RS2 realised as res_high_po_1p41 at the same L
(the wrong kit resistor: ~420 ohm instead of 400, and not the device the yaml names)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XRS2 c2s v3 vss sky130_fd_pr__res_high_po)_2p85 ", r"\1_1p41 ")
