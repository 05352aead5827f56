"""Schematic-netlist fault (gyrator_core LVS netlist): C1's plates swapped (top on v1, bottom on v2)."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, "XC1 v2 v1 ", "XC1 v1 v2 ")
