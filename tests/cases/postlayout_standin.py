"""Stand-in for an extracted gyrator_core_active (tests/test_postlayout.py): the schematic-level
sim netlist of gyrator_core_active (xschem/gen_gyrator_core.py, finished) dressed as Magic writes
an extraction -- a `* NGSPICE file created from ...` header, the .subckt ports in ANOTHER order and
partly in upper case (Magic keeps the layout's label text and lists ports in its own order), the
element lines unchanged, and a final `.end`.  The wrapper (pgflow/postlayout.py) must map the
ports by name."""
from __future__ import annotations

import re

CELL = "gyrator_core_active"
#: the port order of the stand-in: every pin of the active cell, shuffled, some upper case
ORDER = ["c2s", "VSS", "ibb", "v1", "band", "vtp", "IN", "vtn", "v2", "vg3", "vbp", "VDD", "vb2", "vbn6", "vbn1"]


def subckt_line(text: str, cell: str = CELL) -> str:
    lines = [ln for ln in text.splitlines() if re.match(rf"\.subckt\s+{cell}\s", ln, re.I)]
    if len(lines) != 1:
        raise RuntimeError(f"expected one .subckt {cell} line, got {len(lines)}")
    return lines[0]


def build(active_sim_text: str, order=ORDER) -> str:
    """The stand-in text from the finished sim netlist of gyrator_core_active."""
    old = subckt_line(active_sim_text)
    ports = old.split()[2:]
    if sorted(p.lower() for p in order) != sorted(ports):
        raise RuntimeError(f"ORDER {order} is not a reordering of the ports {ports}")
    body = active_sim_text.replace(old, f".subckt {CELL} {' '.join(order)}", 1)
    return f"* NGSPICE file created from {CELL}.ext - technology: sky130A (stand-in: the schematic netlist)\n\n" \
           + body.rstrip("\n") + "\n.end\n"
