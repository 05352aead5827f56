"""Schematic-netlist fault (gyrator_core LVS netlist): the port-divider resistor RT9 left out."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^XRT9 .*\n", "")
