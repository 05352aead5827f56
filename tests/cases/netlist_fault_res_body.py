"""Schematic-netlist fault (gyrator_core LVS netlist): RB1's body terminal on vdd instead of vss."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, "XRB1 vbn1 g1 vss ", "XRB1 vbn1 g1 vdd ")
