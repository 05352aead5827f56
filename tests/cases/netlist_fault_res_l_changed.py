"""Schematic-netlist fault (gyrator_core LVS netlist): RB1 one 0.01 um step longer than its ohm value gives."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XRB1 vbn1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=)(\S+)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) + 0.01:g}")
