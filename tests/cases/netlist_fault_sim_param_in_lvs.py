"""Schematic-netlist fault (gyrator_core LVS netlist): a simulation-only parameter (sa=0) on M2 in the LVS netlist."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return replace_once(text, "XM2 v2 vb2 v1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 m=1",
                        "XM2 v2 vb2 v1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 sa=0 m=1")
