"""LVS fault: a SHORT.  A met1 bar joins M1's drain column to its source strap (D = S)."""
from __future__ import annotations

from _lvs_faults import P, flat_testcell, kdb, write  # type: ignore  # noqa: E402


def build():
    top = "case_lvs_short"
    ly, cell, out = flat_testcell(top)
    fet = out["nfet"]
    s_bar = fet.boxes("S")[0]
    d_col = fet.box("D", "met1")
    if not d_col.bottom > s_bar.top:
        raise RuntimeError("unexpected nfet geometry: drain column not above the source strap")
    P.rect(cell, "met1", kdb.Box(d_col.left, s_bar.top - P.um(0.05), d_col.right, d_col.bottom + P.um(0.05)))
    return write(ly, top)


if __name__ == "__main__":
    print(build())
