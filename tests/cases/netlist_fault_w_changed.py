"""Schematic-netlist fault (gyrator_core LVS netlist): M2's total W + 5 nm (one grid step)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XM2 v2 vb2 v1 v1 sky130_fd_pr__nfet_01v8_lvt L=\S+ W=)(\S+)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) + 0.005:g}")
