"""LVS fault on the core layout gyrator_core_active: M7 drawn with half its W (the yaml's M7 with w
halved, same fingers; the schematic keeps the full W), everything else drawn and routed as usual."""
from __future__ import annotations

from _common import cell_build  # type: ignore

from layout import gyrator_core_active as G  # noqa: E402

TOP = "case_active_m7_half"


def build():
    w = G.load().fets["M7"].w
    gds, top, _ = G.build(cell_build(TOP), top=TOP, overrides={"M7": {"w": w / 2}})
    return gds, top


if __name__ == "__main__":
    print(build())
