"""LVS fault: a pin MISSING.  The CBOT pin (met3 rectangle on 70/16, texts on 70/16 and 70/5)
is deleted; the bottom plate is still drawn and connected, it just has no pin."""
from __future__ import annotations

from _lvs_faults import P, flat_testcell, pin_texts, write  # type: ignore  # noqa: E402


def build():
    top = "case_lvs_pin_missing"
    ly, cell, _ = flat_testcell(top)
    hits = pin_texts(cell, "met3", "CBOT")
    if len(hits) != 2:
        raise RuntimeError(f"expected the CBOT text on met3 16 and 5, found {len(hits)}")
    for li, s in hits:
        cell.shapes(li).erase(s)
    pin_layer = ly.layer(P.PIN_LAYERS["met3"], 16)
    boxes = [s for s in cell.shapes(pin_layer).each() if s.is_box()]
    if len(boxes) != 1:
        raise RuntimeError(f"expected one met3 pin rectangle, found {len(boxes)}")
    cell.shapes(pin_layer).erase(boxes[0])
    return write(ly, top)


if __name__ == "__main__":
    print(build())
