"""Drawing fault of the gyrator_core schematic generator: the bypass MOS cap MCB2 placed on top of
MCBP (two device bodies overlapping).  The drawing check must report it."""
from __future__ import annotations

import copy


def plant(place: dict) -> dict:
    out = copy.deepcopy(place)
    x, y, rot, flip = out["MCBP"]
    out["MCB2"] = (x + 10, y + 10, rot, flip)
    return out
