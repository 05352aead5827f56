"""LVS fault: an OPEN.  The met1 source strap of M1 is cut between source column 0 and the
drain column, so finger 1's source is a net of its own: the two fingers are no longer
parallel (layout 3 devices / 7 nets after merging vs schematic 2 / 6).
The cut goes through met1 AND the met1 pin rectangle (68/16): Magic reads the pin layer as
metal, so a pin rectangle spanning the strap would bridge a met1-only cut."""
from __future__ import annotations

from _lvs_faults import P, flat_testcell, kdb, write  # type: ignore  # noqa: E402


def build():
    top = "case_lvs_open"
    ly, cell, out = flat_testcell(top)
    fet = out["nfet"]
    s_bar, s_col0 = fet.boxes("S")[0], fet.boxes("S")[1]
    d_col = fet.box("D", "met1")
    if not (s_col0.right < d_col.left and d_col.bottom > s_bar.top):
        raise RuntimeError("unexpected nfet geometry: source column 0 / drain column / strap")
    gap = kdb.Box(s_col0.right + P.um(0.02), s_bar.bottom - P.um(0.05),
                  min(s_col0.right + P.um(0.12), d_col.left), s_bar.top)
    for li in (P.layer_index(ly, "met1"), ly.layer(P.PIN_LAYERS["met1"], 16)):
        shapes = cell.shapes(li)
        reg = kdb.Region(shapes) - kdb.Region(gap)   # Region(shapes) skips the texts
        texts = [s.text for s in shapes.each() if s.is_text()]
        shapes.clear()
        shapes.insert(reg)
        for t in texts:
            shapes.insert(t)
    return write(ly, top)


if __name__ == "__main__":
    print(build())
