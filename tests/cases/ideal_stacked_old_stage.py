"""Hand-analysis planted case: the stacked netlist (analysis/gyrator_ideal_stacked.cir) rewired back to
the OLD input stage -- M4's source and M7's drain both on v1, no node e (analysis/gyrator_ideal.cir
without its M8 cascode).  With M4 = M7 it must still give eqs. 2-5; with M4 != M7 it must not give
Zin = s L + R (M4's and M7's currents no longer cancel at v1).
"""
from __future__ import annotations

from _ideal_edit import ANALYSIS, replace_element  # type: ignore  # noqa: E402

SOURCE = ANALYSIS / "gyrator_ideal_stacked.cir"


def netlist() -> str:
    text = replace_element(SOURCE.read_text(), "GM4", "GM4 in v1 v2 v1 {gm4}")
    return replace_element(text, "GM7", "GM7 v1 0  v4 0  {gm7}")


if __name__ == "__main__":
    print(netlist())
