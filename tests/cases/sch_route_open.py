"""Drawing fault of the gyrator_core schematic generator: the v3 wire down to CC1 left out of the
routes, so CC1.s plate on v3 reaches no wire of v3 (an open).  The generator must refuse to draw."""
from __future__ import annotations

import copy


def plant(routes: dict) -> dict:
    out = copy.deepcopy(routes)
    vertical = [s for s in out["v3"] if s[0] == s[2] and s[0] != out["v3"][0][0]]
    if len(vertical) != 1:
        raise RuntimeError(f"v3 route: expected one descent besides stack B's wire, got {vertical}")
    out["v3"].remove(vertical[0])
    return out
