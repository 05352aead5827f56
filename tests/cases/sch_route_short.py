"""Drawing fault of the gyrator_core schematic generator: M1's gate wire (g1) drawn on to the v3
descent, its end lying on a v3 wire (a short in xschem).  The drawing check must report it."""
from __future__ import annotations

import copy


def plant(routes: dict) -> dict:
    out = copy.deepcopy(routes)
    v3_down = [s for s in out["v3"] if s[0] == s[2] and s[0] != out["v3"][0][0]]
    if len(out["g1"]) != 1 or len(v3_down) != 1:
        raise RuntimeError("routes changed: g1 must be one wire and v3 have one descent")
    x1, y1, _, y2 = out["g1"][0]
    out["g1"] = [(x1, y1, v3_down[0][0], y2)]
    return out
