"""DRC fault: a MiM of the sign-off test cell gyrator_core_v1 (the old core) drawn with its met3
plate enclosing capm by 0.135 um, one 5 nm step under capm.3 (0.14).  The cell holds C1 and C2
of design/gyrator_core_v1.yaml exactly as the test cell draws them
(layout.gyrator_core_v1.mim_device / place_cap_in_ring: each in its own p-tap
ring, the rings RING_GAP apart and strapped), C2 with the enclosure override.
build(140) is the at-the-limit twin and must be clean on both decks."""
from __future__ import annotations

from _common import P, cell_build, kdb, new_layout, write  # type: ignore  # noqa: F401

from layout import gyrator_core_v1 as G  # noqa: E402

CAPS = ("C1", "C2")
FAULTY = "C2"


def build(enc_nm: int = 135):
    top = f"case_core_v1_mim_enc_{enc_nm}"
    ly = new_layout()
    cell = ly.create_cell(top)
    d = G.load()
    x = 0
    outers = []
    for n in CAPS:
        rules = {FAULTY: {"m3_capm_enc": enc_nm}} if n == FAULTY else None
        dev = G.mim_device(ly, d.caps[n], rules)
        _, _, outer = G.place_cap_in_ring(ly, cell, dev, x, 0)
        outers.append(outer)
        x = outer.right + P.um(G.RING_GAP)
    a, b = outers
    P.rect(cell, "met1", kdb.Box(a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top)))
    return write(ly, top)


if __name__ == "__main__":
    print(build())
