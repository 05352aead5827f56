"""Ring check fault on the full sign-off test cell gyrator_core_v1 (the old core,
layout/gyrator_core_v1.py) with p-tap guard rings left out (generator switch leave_out_rings; everything else drawn and routed as usual).

build(which): "all" -> the nfet row's ring and every MiM's ring left out (every nfet part and
every capm must fail "guard ring missing"); "n" -> only the nfet row's ring (the MiMs still pass).
"""
from __future__ import annotations

import sys

from _common import cell_build  # type: ignore  # noqa: F401  (puts the repo on sys.path)

from layout import gyrator_core_v1 as G  # noqa: E402


def build(which: str = "all"):
    top = f"case_core_v1_ring_removed_{which}"
    rings = ("n",) + tuple(G.load().caps) if which == "all" else (which,)
    gds, top, built = G.build(cell_build(top), top=top, leave_out_rings=rings)
    return gds, top


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
