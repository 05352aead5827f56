"""Schematic-netlist fault (gyrator_core LVS netlist): an ideal resistor (R99, 1 kohm from v1 to v2) in the core."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, ".ends", "R99 v1 v2 1k\n.ends")
