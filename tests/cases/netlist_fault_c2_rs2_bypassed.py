"""Schematic-netlist fault (gyrator_core LVS netlist): C2's bottom plate straight on v3 (RS2 bypassed,
the C2 - RS2 - v3 series branch of study C drawn as study B's direct C2)."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, "XC2 v2 c2s ", "XC2 v2 v3 ")
