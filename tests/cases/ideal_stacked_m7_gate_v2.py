"""Hand-analysis planted case: the stacked netlist (analysis/gyrator_ideal_stacked.cir) with M7's gate
on v2 instead of v4 = V2 - V1.  The port current becomes gm7 V2, whose V2 of eq. 3 still carries C2
and a pole: Zin is no longer s L + R, and ngspice leaves the symbolic figure of the committed netlist.
"""
from __future__ import annotations

from _ideal_edit import ANALYSIS, replace_element  # type: ignore  # noqa: E402

SOURCE = ANALYSIS / "gyrator_ideal_stacked.cir"


def netlist() -> str:
    return replace_element(SOURCE.read_text(), "GM7", "GM7 e  0  v2 0  {gm7}")


if __name__ == "__main__":
    print(netlist())
