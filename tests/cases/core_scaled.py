"""The test-cell generator (layout/gyrator_core_v1.py, the old core) is parametric:
design/gyrator_core_v1.yaml with every size changed (fet W halved with nf kept, MiM W/L x 0.7,
resistor L x 1.5, all on the 5 nm grid) written to build/case_core_v1_scaled/design.yaml, the
cell built from it, and a reference LVS netlist written
from the same yaml (tests/cases/_gyrator_ref.py).  DRC, ring check and LVS must all pass."""
from __future__ import annotations

import yaml
from _common import cell_build  # type: ignore
from _gyrator_ref import write_ref  # type: ignore

from layout import gyrator_core_v1 as G  # noqa: E402

TOP = "case_core_v1_scaled"
W_FACTOR, CAP_FACTOR, RES_FACTOR = 0.5, 0.7, 1.5


def _grid(v: float) -> float:
    return round(round(v / 0.005) * 0.005, 3)


def build():
    y = yaml.safe_load(G.YAML.read_text())      # design/gyrator_core_v1.yaml
    for v in y["devices"].values():
        v[5] = _grid(_grid(v[5] * W_FACTOR / v[7]) * v[7])     # finger W on the grid
    for v in y["capacitors"].values():
        v[2], v[3] = _grid(v[2] * CAP_FACTOR), _grid(v[3] * CAP_FACTOR)
    for v in y["resistors"].values():
        v[2] = _grid(v[2] * RES_FACTOR)
    d = cell_build(TOP)
    yp = d / "design.yaml"
    yp.write_text(yaml.safe_dump(y, sort_keys=False))
    ref = write_ref(yp, d / "reference.spice", top=TOP)
    gds, top, built = G.build(d, yp, top=TOP)
    return gds, top, ref, yp, built


if __name__ == "__main__":
    print(build()[:4])
