"""Schematic-netlist fault (gyrator_core LVS netlist): C1 left as the expression of c1 (an unfinished
LVS netlist: Netgen cannot evaluate it)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1) W=\S+ L=\S+ ",
                    r"\1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' ")
