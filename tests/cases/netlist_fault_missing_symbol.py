"""Schematic-netlist fault (gyrator_core LVS netlist): the line xschem writes for a symbol it
could not find (C9, cap_mim_bogus)."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, ".ends", "*  C9 -  cap_mim_bogus  IS MISSING !!!!\n.ends")
