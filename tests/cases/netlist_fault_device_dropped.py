"""Schematic-netlist fault (gyrator_core LVS netlist): the top divider resistor RT left out."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^XRT .*\n", "")
