"""Schematic-netlist fault (gyrator_core SIM netlist): the subckt default of c1 not the yaml's (2.1 pF)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402

VARIANT = "sim"


def plant(text: str) -> str:
    return sub_once(text, r"^(\.subckt gyrator_core .*) c1=\S+", r"\1 c1=2.1e-12")
