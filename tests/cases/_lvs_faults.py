"""Shared bits of the LVS planted-fault generators (not a cell).

Every LVS fault case is the testcell (layout/testcell.py) drawn under the case's own top
name, FLATTENED (so the fault lives in one cell whatever the hierarchy), then changed in one
place.  The unchanged flat copy is its own case (lvs_flat_ok) so a failure of a fault case
can only come from the fault.  Schematic to compare with: xschem/testcell.sch (top testcell).
"""
from __future__ import annotations

from _common import P, kdb, new_layout, write  # type: ignore  # noqa: E402,F401

from layout import testcell  # noqa: E402

SCH_CELL = "testcell"


def flat_testcell(top: str):
    """(layout, flat top cell, draw() result with terminal boxes in top coordinates)."""
    ly = new_layout()
    out = testcell.draw(ly, top=top)
    cell = out["top"]
    cell.flatten(-1, True)
    return ly, cell, out


def shapes_touching(cell: kdb.Cell, layer: str, box: kdb.Box) -> list[kdb.Box]:
    """Bounding boxes of the merged `layer` polygons of `cell` that overlap `box`."""
    reg = kdb.Region(cell.shapes(P.layer_index(cell.layout(), layer))).merged()
    return [p.bbox() for p in reg.each() if p.bbox().overlaps(box)]


def pin_texts(cell: kdb.Cell, layer: str, name: str) -> list[tuple[int, kdb.Shape]]:
    """(layer index, shape) of every text `name` on <layer>/16 and <layer>/5."""
    ly = cell.layout()
    ln = P.PIN_LAYERS[layer]
    hits = []
    for dt in (16, 5):
        li = ly.layer(ln, dt)
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string == name:
                hits.append((li, s))
    return hits
