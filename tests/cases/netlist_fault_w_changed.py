"""Schematic-netlist fault (gyrator_core LVS netlist): M2's total W 40 -> 40.005 um (one 5 nm grid step)."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, "XM2 v2 vb2 v1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 ",
                        "XM2 v2 vb2 v1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=40.005 ")
