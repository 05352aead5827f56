"""Shared helper of the ideal-netlist cases (not a cell): replace one element line by its name."""
from __future__ import annotations

from pathlib import Path

ANALYSIS = Path(__file__).resolve().parents[2] / "analysis"


def replace_element(text: str, name: str, new_line: str) -> str:
    """`text` with the one line whose element is `name` (e.g. GM7) replaced; refuses 0 or 2+ such lines."""
    out, hits = [], 0
    for line in text.splitlines():
        if line.strip() and line.split()[0].upper() == name.upper():
            line, hits = new_line, hits + 1
        out.append(line)
    if hits != 1:
        raise RuntimeError(f"expected one {name} line, found {hits}")
    return "\n".join(out) + "\n"
