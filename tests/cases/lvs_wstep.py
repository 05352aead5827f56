"""LVS fault: a device W one drawing step (5 nm) wide.  The diffusion of M1 grows 5 nm at its
top edge over finger 1 only (from the left end to the middle of the drain column): finger 1 is
W = 2.005, finger 2 stays 2.000, total 4.005 against the schematic's 4.  Topology is intact:
Netgen still says "Circuits match uniquely." and flags the W as a property error (with the
project's tight tolerance; the kit's 1 % tolerance lets 0.125 % through)."""
from __future__ import annotations

from _lvs_faults import P, flat_testcell, kdb, write  # type: ignore  # noqa: E402

STEP_UM = 0.005


def build(step_um: float = STEP_UM):
    top = "case_lvs_wstep"
    ly, cell, out = flat_testcell(top)
    diffs = list(kdb.Region(cell.shapes(P.layer_index(ly, "diff"))).merged().each())
    if len(diffs) != 1 or not diffs[0].is_box():
        raise RuntimeError(f"expected one rectangular diffusion (the nfet), found {len(diffs)}")
    d = diffs[0].bbox()
    x_mid = out["nfet"].box("D", "met1").center().x
    P.rect(cell, "diff", kdb.Box(d.left, d.top, x_mid, d.top + P.um(step_um)))
    return write(ly, top)


if __name__ == "__main__":
    print(build())
