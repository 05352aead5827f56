"""Schematic-netlist fault (gyrator_core SIM netlist): C1's W/L expressions of c2 instead of c1."""
from __future__ import annotations

from _netlist_faults import replace_once  # type: ignore  # noqa: E402

VARIANT = "sim"


def plant(text: str) -> str:
    return replace_once(text, "XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' ",
                        "XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c2/2e-15)-0.15' L='sqrt(c2/2e-15)-0.15' ")
