"""Inside the netlist checker's tolerance (gyrator_core LVS netlist): M2's total W written in another
form of the same number (W=120 -> W=1.2e2 scaled by 1 + 1e-13; the checker compares numbers within
1e-12 relative, the floating-point noise of a formatted value): must pass."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(text: str) -> str:
    return sub_once(text, r"^(XM2 v2 vb2 v1 v1 sky130_fd_pr__nfet_01v8_lvt L=\S+ W=)(\S+)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + 1e-13):.15e}")
