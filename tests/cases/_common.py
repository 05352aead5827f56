"""Shared bits of the case generators (not a cell)."""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import klayout.db as kdb  # noqa: E402

from layout import primitives as P  # noqa: E402,F401
from pgflow.paths import cell_build  # noqa: E402


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def write(layout: kdb.Layout, top: str) -> tuple[Path, str]:
    gds = cell_build(top) / f"{top}.gds"
    layout.write(str(gds))
    return gds, top


def cut(cell: kdb.Cell, box: kdb.Box, layers: list[str]) -> None:
    """Remove `box` from the shapes of `layers` drawn directly in `cell` (plants a gap)."""
    ly = cell.layout()
    for name in layers:
        li = P.layer_index(ly, name)
        reg = kdb.Region(cell.shapes(li)) - kdb.Region(box)
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg)


def open_under(layout: kdb.Layout, cell: kdb.Cell, boxes: list, top: str, what: str) -> tuple[Path, str]:
    """Flatten `cell`, remove every via1 cut under `boxes` (a drain strap: the drain opened from it),
    write build/<top>/<top>.gds.  Fails when no cut was there (the fault would not be planted)."""
    cell.flatten(-1, True)
    li = P.layer_index(layout, "via")
    vias = kdb.Region(cell.shapes(li))
    under = kdb.Region()
    for b in boxes:
        under += vias & kdb.Region(b)
    if under.is_empty():
        raise RuntimeError(f"no via1 under {what}: the fault would not be planted")
    cell.shapes(li).clear()
    cell.shapes(li).insert(vias - under)
    return write(layout, top)
