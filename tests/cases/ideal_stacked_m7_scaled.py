"""Hand-analysis planted case: the stacked input stage (analysis/gyrator_ideal_stacked.cir) with one
input-stage device's gm scaled in ngspice while the symbolic side keeps the netlist as committed.

- M7 scaled by 1 / (1 + shift): the port current is gm7 v4, so Zin (Leq and Rloss alike) moves by
  exactly (1 + shift) at every frequency -- the 1 % gate at its limit on the new netlist.
- M4 scaled by any factor: gm4 drops out of Zin (KCL at e), so ngspice must still agree -- the
  M4 = M7 match of the old stage is no longer needed.
The netlist is read, not copied, so the case follows any edit of the source.
"""
from __future__ import annotations

from _ideal_edit import ANALYSIS, replace_element  # type: ignore  # noqa: E402

SOURCE = ANALYSIS / "gyrator_ideal_stacked.cir"
LINES = {"M7": "GM7 e  0  v4 0  {gm7*%s}", "M4": "GM4 in e  v2 e  {gm4*%s}"}


def netlist(shift: float, device: str = "M7") -> str:
    """The stacked netlist with `device`'s gm divided by (1 + shift)."""
    if not -0.9 < shift < 10:
        raise ValueError(f"shift {shift} out of range")
    text = SOURCE.read_text()
    name = "G" + device.upper()
    current = [ln for ln in text.splitlines() if ln.strip() and ln.split()[0].upper() == name]
    if len(current) != 1 or current[0].split()[1:5] != LINES[device].split()[1:5]:
        raise RuntimeError(f"{SOURCE.name}: {name} is not wired as this case expects: {current}")
    return replace_element(text, name, LINES[device] % f"{1.0 / (1.0 + shift):.12g}")


if __name__ == "__main__":
    print(netlist(0.0105))
