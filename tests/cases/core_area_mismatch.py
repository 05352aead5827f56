"""Area cross-check fault on the full sign-off test cell gyrator_core_v1 (the old core): the GDS
bounding box against the generator's own outline (layout.json beside the GDS, from
layout/gyrator_core_v1.py's placement).

build(kind):
  "stray_5nm_out" -> a 0.5 um met1 square added after the generator ran, its right edge 5 nm
                     past the outline's right edge (one 5 nm grid step outside: must fail)
  "stray_flush"   -> the same square with its right edge ON the outline (inside: must pass)
  "outline_half"  -> the layout untouched, layout.json's outline halved in width (the area
                     figure off by a factor 2: must fail)
"""
from __future__ import annotations

import json
import sys

from _common import P, cell_build, kdb  # type: ignore  # noqa: F401

from layout import gyrator_core_v1 as G  # noqa: E402

KINDS = ("stray_5nm_out", "stray_flush", "outline_half")


def build(kind: str = "stray_5nm_out"):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}")
    top = f"case_core_v1_area_{kind}"
    gds, top, built = G.build(cell_build(top), top=top)
    o = built.outline
    if kind.startswith("stray"):
        right = o.right + (5 if kind == "stray_5nm_out" else 0)
        yc = o.bottom + o.height() // 4 // 5 * 5
        P.rect(built.top, "met1", kdb.Box(right - 500, yc, right, yc + 500))
        built.layout.write(str(gds))
    else:
        oj = gds.parent / G.OUTLINE_JSON
        data = json.loads(oj.read_text())
        x0, y0, x1, y1 = data["outline_um"]
        data["outline_um"] = [x0, y0, round(x0 + (x1 - x0) / 2, 6), y1]
        oj.write_text(json.dumps(data, indent=1) + "\n")
    return gds, top


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
