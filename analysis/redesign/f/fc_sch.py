"""fc study (RS2 with wider C1 / C2 ranges): the plain-schematic netlist of a variant copy, made the way
study E made sch_z6d.spice: the copy's schematic netlist (build/gyrator_core/gyrator_core.sch.spice) with
the C2 branch's series resistor (RC2T = TAU / C2, the `* C2TAU` marker the tau-patched dut.py reads) and a
resistor RINS in series with CC3's port side (a net cc3t of its own).

    python analysis/redesign/f/fc_sch.py SRC OUT [TAU_S] [RINS_OHM]
"""
import re
import sys
from pathlib import Path


def make(text: str, tau: float = 1.2e-9, rins: float = 500.0) -> str:
    m = re.search(r"^XC2 v2 c2s (.*)$", text, re.M)
    assert m, "no XC2 v2 c2s line"
    text = text.replace(m.group(0), f"XC2 v2 c2t {m.group(1)}\nRC2T c2t c2s {tau / 0.8e-12:.6g}\n* C2TAU {tau:g}")
    m = re.search(r"^XCC3 in g3 (.*)$", text, re.M)
    assert m, "no XCC3 in g3 line"
    text = text.replace(m.group(0), f"RINS cc3t in {rins:g}\nXCC3 cc3t g3 {m.group(1)}")
    return text


if __name__ == "__main__":
    src, out = sys.argv[1], sys.argv[2]
    tau = float(sys.argv[3]) if len(sys.argv) > 3 else 1.2e-9
    rins = float(sys.argv[4]) if len(sys.argv) > 4 else 500.0
    Path(out).write_text(make(Path(src).read_text(), tau, rins))
    print(out)
