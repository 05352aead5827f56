"""Composition fault (gyrator_core_active netlist, either variant): the bank capacitor C1 left INSIDE
the active cell -- its line, as gyrator_core's netlist of the same variant writes it, put before the
active cell's .ends.  `gyrator_core == gyrator_core_active + C1 + C2` (xschem/gen_gyrator_core.py
check_composition) must fail: C1 would be there twice once the banks attach; check_netlist of the
active cell must fail too (an element the active cell does not have)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(active_text: str, core_text: str) -> str:
    c1 = [ln for ln in core_text.splitlines() if ln.startswith("XC1 ")]
    if len(c1) != 1:
        raise RuntimeError(f"gyrator_core netlist: expected one XC1 line, got {len(c1)}")
    return sub_once(active_text, r"^\.ends$", lambda m: c1[0] + "\n.ends")
