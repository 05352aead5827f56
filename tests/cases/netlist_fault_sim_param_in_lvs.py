"""Schematic-netlist fault (gyrator_core LVS netlist): a simulation-only parameter (sa=0) on M2 in the LVS netlist."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XM2 v2 vb2 v1 v1 sky130_fd_pr__nfet_01v8_lvt L=\S+ W=\S+ nf=\S+) m=1$", r"\1 sa=0 m=1")
