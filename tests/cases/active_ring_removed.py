"""Ring-check fault on the core layout gyrator_core_active: the outer guard ring around the whole
core left out (generator switch leave_out_rings=("core",)); every device keeps its own ring, so only
the outer-ring check ("core") can catch it."""
from __future__ import annotations

from _common import cell_build  # type: ignore

from layout import gyrator_core_active as G  # noqa: E402

TOP = "case_active_ring_removed"


def build():
    gds, top, _ = G.build(cell_build(TOP), top=TOP, leave_out_rings=("core",))
    return gds, top


if __name__ == "__main__":
    print(build())
