"""LVS fault on the full sign-off test cell gyrator_core_v1 (the old core): M7 drawn with HALF its total W (nf kept, so every finger is half
as wide).  Topology is intact: Netgen still says "Circuits match uniquely." and reports the W
of M7 as a property error (layout 40 against schematic 80 at the nominal sizes).
Layout from layout/gyrator_core_v1.py with a yaml override; compare with xschem/gyrator_core_v1.sch."""
from __future__ import annotations

from _common import cell_build  # type: ignore  # noqa: F401  (puts the repo on sys.path)

from layout import gyrator_core_v1 as G  # noqa: E402

TOP = "case_core_v1_m7_half"
DEVICE = "M7"


def build():
    w = G.load().fets[DEVICE].w / 2
    gds, top, _ = G.build(cell_build(TOP), overrides={DEVICE: {"w": w}}, top=TOP)
    return gds, top


if __name__ == "__main__":
    print(build())
