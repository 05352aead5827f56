"""Drawing fault of the gyrator_core schematic generator: a g1 wire drawn through M1's symbol body
(a wire that runs through a device: unreadable, and in xschem it may touch a pin).  The drawing
check must report it."""
from __future__ import annotations

import copy


def plant(routes: dict) -> dict:
    out = copy.deepcopy(routes)
    if len(out["g1"]) != 1:
        raise RuntimeError("routes changed: g1 must be one wire")
    x1, y1, x2, y2 = out["g1"][0]
    out["g1"].append((x1 - 15, y1 - 50, x1 - 15, y1))      # down into M1's body, left of its gate pin
    return out
