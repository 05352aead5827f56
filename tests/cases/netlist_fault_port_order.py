"""Schematic-netlist fault (gyrator_core LVS netlist): the subckt ports vdd and vss swapped."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, ".subckt gyrator_core in vdd vss ", ".subckt gyrator_core in vss vdd ")
