"""LVS fault: a pin RENAMED.  The D pin's texts (met1 68/16 and 68/5) read DRAIN."""
from __future__ import annotations

from _lvs_faults import flat_testcell, kdb, pin_texts, write  # type: ignore  # noqa: E402


def build():
    top = "case_lvs_pin_renamed"
    ly, cell, _ = flat_testcell(top)
    hits = pin_texts(cell, "met1", "D")
    if len(hits) != 2:
        raise RuntimeError(f"expected the D text on met1 16 and 5, found {len(hits)}")
    for li, s in hits:
        t = s.text
        cell.shapes(li).replace(s, kdb.Text("DRAIN", t.trans))
    return write(ly, top)


if __name__ == "__main__":
    print(build())
