"""Ring check fault: the testcell with both p-tap guard rings left out."""
from __future__ import annotations

from _common import new_layout, write  # type: ignore  # noqa: E402

from layout import testcell  # noqa: E402


def build():
    top = "case_ring_removed"
    ly = new_layout()
    testcell.draw(ly, rings=False, top=top)
    return write(ly, top)


if __name__ == "__main__":
    print(build())
