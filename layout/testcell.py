"""testcell: one multi-finger nfet and one MiM unit, each in its own p-tap guard ring.

    python layout/testcell.py            -> build/testcell/testcell.gds (top cell "testcell")

Devices (for LVS by pgflow/lvs.py):
  M1  sky130_fd_pr__nfet_01v8   W = 4.0 um total (nf = 2 x 2.0 um), L = 0.15 um, body = VSS
  C1  sky130_fd_pr__cap_mim_m3_1 W = 10.0 um, L = 10.0 um (capm size)
Pins: D, G, S (met1), VSS (met1, both rings, joined by a met1 bridge), CTOP (met4), CBOT (met3).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import primitives as P  # noqa: E402
from pgflow.paths import cell_build  # noqa: E402

TOP = "testcell"
NFET = {"w_finger": 2.0, "l": 0.15, "nf": 2}
MIM = {"w": 10.0, "l": 10.0}
RING_MARGIN = 0.3   # um between a device's bbox (implants included) and its ring keep-out box
RING_GAP = 2.0      # um between the two rings' outer edges


def draw(layout: kdb.Layout, rings: bool = True, nfet_rules: dict | None = None,
         mim_rules: dict | None = None, top: str = TOP) -> dict:
    """Draw the testcell into `layout`; returns {"top", "nfet", "mim", "rings"} (Placed objects).

    rings=False leaves both guard rings out (planted fault for the ring check);
    *_rules are rule overrides forwarded to the primitives (planted DRC faults).
    """
    cell = layout.create_cell(top)
    m = P.um(RING_MARGIN)
    fet = P.nfet(layout, **NFET, name="nfet_M1", rules=nfet_rules).place(cell, 0, 0)
    fet_keep = fet.bbox().enlarged(m, m)
    # ring outer edge = keep-out + sdm_enc + width (see ptap_ring)
    ring_w = 0.34
    ring_out = P.um(ring_w) + P.RULES["sdm_enc"]
    fet_ring_outer = fet_keep.enlarged(ring_out, ring_out)

    mim_dev = P.mim_cap(layout, **MIM, name="mim_C1", rules=mim_rules)
    mb = mim_dev.bbox()
    # mim ring's left outer edge RING_GAP right of the fet ring's right outer edge,
    # bottoms aligned
    x = fet_ring_outer.right + P.um(RING_GAP) + ring_out + m - mb.left
    y = fet_ring_outer.bottom + ring_out + m - mb.bottom
    mim = mim_dev.place(cell, x, y, dbu=True)
    mim_keep = mim.bbox().enlarged(m, m)

    out = {"top": cell, "nfet": fet, "mim": mim, "rings": []}
    if rings:
        r1 = P.ptap_ring(layout, fet_keep, width=ring_w, name="ring_M1").place(cell, 0, 0)
        r2 = P.ptap_ring(layout, mim_keep, width=ring_w, name="ring_C1").place(cell, 0, 0)
        out["rings"] = [r1, r2]
        # met1 bridge joining the two rings (bottom sides are level)
        b1, b2 = r1.box("B"), r2.box("B")
        bridge = kdb.Box(b1.right - P.um(ring_w), b1.bottom, b2.left + P.um(ring_w), b1.top)
        P.rect(cell, "met1", bridge)
        P.pin(cell, "met1", kdb.Box(b1.left + 1000, b1.bottom, b1.left + 1500, b1.top), "VSS")

    P.pin(cell, "met1", fet.box("D"), "D")
    P.pin(cell, "met1", fet.box("G"), "G")
    P.pin(cell, "met1", fet.box("S"), "S")
    P.pin(cell, "met4", mim.boxes("CTOP")[1], "CTOP")      # the met4 tab right of the plate
    P.pin(cell, "met3", mim.box("CBOT", "met3"), "CBOT")    # the met3 tab left of capm
    return out


def build(out_dir: Path | None = None, **kw) -> tuple[Path, str]:
    """Write <out_dir>/testcell.gds (default build/testcell/) and return (gds, top)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = kw.pop("top", TOP)
    draw(layout, top=top, **kw)
    d = Path(out_dir) if out_dir else cell_build(TOP)
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{top}.gds"
    layout.write(str(gds))
    return gds, top


if __name__ == "__main__":
    g, t = build()
    print(f"wrote {g} (top {t})")
