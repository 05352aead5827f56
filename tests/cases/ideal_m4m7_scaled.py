"""Hand-analysis planted case: the ideal-VCCS netlist (analysis/gyrator_ideal.cir) with the
input pair M4 = M7 scaled by one factor, so that ngspice's Zin moves off the symbolic one by a
chosen relative amount.

Why this pair: Leq (eq. 4) and Rloss (eq. 5) both carry gm4 only as 1/gm4, and M7 must stay
matched to M4 (its current undoes M4's at v1; unmatched, Zin is no longer s Leq + Rloss).
Scaling GM4 and GM7 by 1 / (1 + shift) therefore moves Leq and Rloss, at every frequency and in
both parameter sets, by exactly (1 + shift), while the symbolic side keeps the unscaled netlist.
The netlist is read, not copied, so the case follows any edit of the source.
"""
from __future__ import annotations

import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2] / "analysis" / "gyrator_ideal.cir"
PAIR = ("GM4", "GM7")


def netlist(shift: float) -> str:
    """The ideal netlist with GM4 and GM7 divided by (1 + shift): Zin x (1 + shift) in ngspice."""
    if not -0.5 < shift < 0.5:
        raise ValueError(f"shift {shift} is not a small relative move")
    scale = 1.0 / (1.0 + shift)
    out, hit = [], []
    for line in SOURCE.read_text().splitlines():
        name = line.split()[0].upper() if line.strip() else ""
        if name in PAIR:
            new, n = re.subn(r"\{(gm[47])\}\s*$", lambda m: f"{{{m.group(1)}*{scale:.12g}}}", line)
            if n != 1:
                raise RuntimeError(f"{SOURCE.name}: {name} value is not {{gm4}}/{{gm7}}: {line!r}")
            line = new
            hit.append(name)
        out.append(line)
    if sorted(hit) != sorted(PAIR):
        raise RuntimeError(f"{SOURCE.name}: expected one line each of {PAIR}, found {hit}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    print(netlist(0.0105))
