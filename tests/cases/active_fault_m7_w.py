"""Composition fault (gyrator_core_active netlist, either variant): M7 one grid step (5 nm) wider in
the active cell than in gyrator_core.  check_composition (the same element with the same values)
must fail; check_netlist of the active cell against the yaml must fail too."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(active_text: str, core_text: str) -> str:
    return sub_once(active_text, r"^(XM7 e v4 vss vss sky130_fd_pr__nfet_01v8_lvt L=\S+ W=)(\S+)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) + 0.005:g}")
