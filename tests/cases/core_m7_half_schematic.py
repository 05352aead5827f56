"""Planted fault (the brief's "M7 W halved", schematic view): the committed sim netlist and design
yaml with M7's total width halved (same L, same finger count), written under build/<top>/.

    build(out_dir) -> (netlist, design_yaml)

sim/gyrator_core/maps.py --netlist N --design D runs the same maps on it; tests/test_flow_gyrator_core.py
checks that the Rloss-range rows then fail.  In the stacked input stage Zin scales as 1/gm7: halving M7
raises every Leq, so the 40 nH code no longer reaches Rloss 0 and its -10..+10 ohm span is gone.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[2]
NETLIST = REPO / "build" / "gyrator_core" / "gyrator_core.sch.spice"
DESIGN = REPO / "design" / "gyrator_core.yaml"
DEVICE, FACTOR = "M7", 0.5


def build(out_dir: Path) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    y = yaml.safe_load(DESIGN.read_text())
    w = float(y["devices"][DEVICE][5])
    y["devices"][DEVICE][5] = w * FACTOR
    design = out_dir / "gyrator_core.yaml"
    design.write_text(yaml.safe_dump(y, sort_keys=False))
    text = NETLIST.read_text()
    pat = re.compile(rf"^(X{DEVICE}\s.*?\bW\s*=\s*)([0-9.eE+-]+)", re.M | re.I)
    hits = pat.findall(text)
    if len(hits) != 1 or abs(float(hits[0][1]) - w) > 1e-9 * w:
        raise ValueError(f"{NETLIST}: expected one X{DEVICE} with W={w}, found {hits}")
    text = pat.sub(lambda m: f"{m.group(1)}{w * FACTOR:g}", text)
    netlist = out_dir / "gyrator_core.sch.spice"
    netlist.write_text(text)      # written after the yaml: the freshness check wants it newer
    return netlist, design
