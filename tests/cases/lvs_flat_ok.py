"""LVS control case: the testcell flattened, nothing changed.  LVS against testcell passes."""
from __future__ import annotations

from _lvs_faults import flat_testcell, write  # type: ignore  # noqa: E402


def build():
    top = "case_lvs_flat_ok"
    ly, cell, _ = flat_testcell(top)
    return write(ly, top)


if __name__ == "__main__":
    print(build())
