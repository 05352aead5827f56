"""Schematic-netlist fault (gyrator_core LVS netlist): the coupling MiM CC1 one 0.01 um step wider
than its value gives (W only: no longer square, C off by ~0.02 %)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XCC1 g1 v3 sky130_fd_pr__cap_mim_m3_1 W=)(\S+)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) + 0.01:g}")
