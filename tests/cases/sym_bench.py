"""xschem bench `sym_bench`: one instance (x1) of a symbol, each of its pins on a labelled wire
stub t_<pin> that is also a top-level iopin.  Netlisted with lvs_netlist 1, the x1 line must list
its nets in the order of the symbol's pins (tests/test_gyrator_core_schematic.py)."""
from __future__ import annotations

import re
from pathlib import Path

TOP = "sym_bench"


def pins(sym: Path) -> list[tuple[float, float, str]]:
    """(x, y, name) of each pin box (`B 5 x1 y1 x2 y2 {name=...`) of the symbol, in its order."""
    out = []
    for x1, y1, x2, y2, name in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) ", sym.read_text(), flags=re.M):
        out.append(((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2, name))
    if not out:
        raise RuntimeError(f"{sym}: no pin boxes")
    return out


def build(sym: Path, out_dir: Path) -> Path:
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym}}} 0 0 0 0 {{name=x1}}"]
    for i, (x, y, name) in enumerate(pins(sym)):
        lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{i} sig_type=std_logic lab=t_{name}}}")
        lines.append(f"C {{devices/iopin.sym}} -400 {40 * i} 0 0 {{name=p{i} lab=t_{name}}}")
    bench = Path(out_dir) / f"{TOP}.sch"
    bench.write_text("\n".join(lines) + "\n")
    return bench
