"""DRC fault: two MiM units on one shared met3 bottom plate (as the C1/C2 banks will draw them),
their capm plates `space_nm` apart.  build(840) sits at capm.2a (0.84 um) and must be clean on both
decks; build(835) is the planted "MiM spacing cut", one 5 nm step under, and must fail capm
spacing in both decks.  Each capm carries its own via3 array and met4 plate (separate top nodes)."""
from __future__ import annotations

from _common import P, kdb, new_layout, write  # type: ignore

UNIT_NM = 5000        # capm side
ENC_NM = 140          # met3 over capm (capm.3), via3 in capm


def _unit_top(cell, x0: int) -> None:
    P.rect(cell, "capm", kdb.Box(x0, 0, x0 + UNIT_NM, UNIT_NM))
    P.rect(cell, "met4", kdb.Box(x0 + 100, 100, x0 + UNIT_NM - 100, UNIT_NM - 100))
    pitch, cut = 400, 200          # via3: 0.2 cut, 0.2 space
    n = (UNIT_NM - 2 * ENC_NM - cut) // pitch + 1
    off = (UNIT_NM - ((n - 1) * pitch + cut)) // 2
    for i in range(n):
        for j in range(n):
            x, y = x0 + off + i * pitch, off + j * pitch
            P.rect(cell, "via3", kdb.Box(x, y, x + cut, y + cut))


def build(space_nm: int = 835):
    top = f"case_mim_pair_space_{space_nm}"
    ly = new_layout()
    cell = ly.create_cell(top)
    _unit_top(cell, 0)
    _unit_top(cell, UNIT_NM + space_nm)
    P.rect(cell, "met3", kdb.Box(-ENC_NM, -ENC_NM, 2 * UNIT_NM + space_nm + ENC_NM, UNIT_NM + ENC_NM))
    return write(ly, top)


if __name__ == "__main__":
    print(build(840), build(835))
