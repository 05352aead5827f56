"""gyrator_core_v1: the full layout of the OLD fixed-code core, generated from design/gyrator_core_v1.yaml.

    python layout/gyrator_core_v1.py             -> build/gyrator_core_v1/gyrator_core_v1.gds (top gyrator_core_v1)
    python layout/gyrator_core_v1.py --yaml F --out DIR

This core no longer matches the redesigned gyrator_core schematic: it is a sign-off TEST CELL,
out of the binding sign-off.  The DRC, LVS, ring, area and PEX gates keep it as their realistic
test cell (tests/test_flow_gyrator_core_v1.py), and the planted faults are drawn from it
(tests/cases/core_*.py).

Every size comes from the yaml at run time (devices W/L/nf, MiM W/L, resistor L); nothing here
repeats a value from it (W/nf must sit on the 5 nm grid: LVS compares W exactly).

Floorplan (bottom to top; the knobs below set orders, never sizes):

    pfet row   one n-tap ring (vdd, nwell, 0.8 um band) around the pfets; sources on vdd tied
               to its bottom side by met2 bars (one per source column)
    nfet row   one p-tap ring (vss) around every nfet; sources on vss tied the same way;
               resistors (res_xhigh_po_0p35 serpentines) left of it (ORDER_R) and right of
               it (ORDER_R_RIGHT)                                          | MiM side column
    MiM row    ORDER_C, each MiM in its own p-tap ring                    | (ORDER_C_SIDE)
p-tap rings RING_GAP apart are joined by met1 straps (one vss mesh).  Inside each transistor
ring a routing channel runs below and above the devices.  Matched groups (M1/M2; M4/M7;
M5/M6/M9) sit side by side in the same orientation (ORDER_N).  Devices with more than MAX_NF
fingers are split into equal parallel parts (Netgen adds their W).  A drain on the OTHER supply
(M5 on vdd, M3 on vss) gets a PWR_STRAP_W met2 strap straight to that supply's ring (with
vias on its gate too when the gate is on that supply); everything else is routed by
layout/router.py (met1 horizontal / met2 vertical grid), the signal nodes v2, v1, vd, v3 and
the port first.  Orders and MiM mirroring were chosen by the total length of the signal nodes
(v1 + v2 + v3 + vd + in) over the permutations tried.
Pins (primitives.pin: xx/16 + text on xx/16 and xx/5, met2) on the cell edge: vdd on the top
edge (a 4 um pad on the n-tap ring), vss on the bottom edge (on the middle MiM ring), vbn6 on
the right edge, the other signal pins on the left edge, ordered by the height of what they feed.

Orientation: nfet/pfet as drawn by layout/primitives.py (gate strap on top, source strap
below, met2 drain strap across); MiM with the bottom-plate tab left and the top-plate
met4 -> met2 stack right at the top end of its tab, CAP_MIRROR flipped left-right.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import primitives as P  # noqa: E402
from layout.router import Router, edge_pins  # noqa: E402
from pgflow import design as _design  # noqa: E402
from pgflow.design import Cap, Design, Fet, Res  # noqa: E402,F401
from pgflow.paths import REPO, cell_build  # noqa: E402

TOP = "gyrator_core_v1"
YAML = REPO / "design" / f"{TOP}.yaml"
OUTLINE_JSON = "layout.json"     # written beside the GDS: the outline from the placement

# ---------------------------------------------------------------- floorplan knobs (not sizes)
ORDER_N = ["M8", "M1", "M2", "M4", "M7", "M6", "M9", "M5"]   # nfet row, left to right
ORDER_P = ["MPI", "M3", "MP2"]                               # pfet row
ORDER_C = ["CC3", "CC1", "CC6"]             # MiM row below everything, left to right
ORDER_C_SIDE = ["C1", "C2"]                 # MiM column right of the transistor rows, bottom up
ORDER_R = ["RT", "RBOT", "RB1"]             # resistor block left of the nfet ring
ORDER_R_RIGHT = ["RB6"]                     # resistors right of the nfet ring (next to M6)
PINS_RIGHT = ["vbn6"]                       # on the right edge; other signal pins on the left
CAP_TOP_POS = 1.0                           # top-plate met2 stack at the top end of the tab
CAP_MIRROR = {"CC3", "CC1"}                 # drawn mirrored: top-plate stack left, bottom tab right
ROUTE_ORDER = ["v2", "v1", "vd", "v3", "in", "n8", "g1", "g6", "g3"]   # first; the rest after
MAX_NF = 20                  # more fingers -> split into equal parallel parts
DEV_GAP = 1.2                # um between device bboxes in a row (implants and LVTN included)
RING_W = 0.34                # tap ring band width
RING_W_P = 0.8               # the n-tap (vdd) ring is wider: the pfet sources' current runs in it
PWR_STRAP_W = 1.0            # um, met2 strap from a device drain on the OTHER supply to that ring
RING_MARGIN_X = 1.0          # um between the row's devices and the ring keep-out, left/right
CH_TRACKS = {"n": (7, 7), "p": (5, 6)}   # routing tracks (0.5 um) below / above the devices
CAP_MARGIN = 1.0             # um between a MiM cell's bbox and its ring keep-out
CAP_TAB = 2.0                # MiM tab length (top_m2 needs >= 2.0)
RING_GAP = 0.7               # um between neighbouring p-tap ring outer edges (psdm 0.45 apart)
ROW_GAP = 1.6                # um between the nfet ring and the n-tap ring (nwell edge to p-tap)
RES_SEG_MAX = 9.0            # um, longest resistor segment
RES_GAP = 1.2                # um between resistor bboxes
RES_CLEAR = 1.5              # um from the resistor block to any ring
EDGE = 1.5                   # um of routing space outside everything (left edge: pins)
PIN = 0.6                    # um, pin square (met2) on the edge
PWR_PIN_W = 4.0              # um, vdd / vss pin width
CAP_KEEP = 0.5               # um around capm kept free of met1/met2 routes


# ---------------------------------------------------------------- the design
def load(path: Path = YAML, overrides: dict | None = None) -> Design:
    """Read the yaml (pgflow.design); `overrides` {"M7": {"w": 40}} changes entries (planted-fault cases only)."""
    d = _design.load(path, overrides)
    if Path(path) == YAML and d.cell != TOP:
        raise ValueError(f"{path}: cell {d.cell!r}, but this generator draws {TOP!r}")
    return d


def _ordered(names, order):
    return [n for n in order if n in names] + sorted(n for n in names if n not in order)


def _finger(f: Fet) -> float:
    """Finger width W/nf, which must sit on the 5 nm grid (LVS compares W exactly)."""
    wf_nm = f.w * 1000 / f.nf
    if abs(wf_nm - round(wf_nm / 5) * 5) > 1e-6:
        raise ValueError(f"{f.name}: W/nf = {f.w}/{f.nf} is not on the 5 nm grid")
    return round(wf_nm / 5) * 5 / 1000


def _parts(f: Fet) -> list[int]:
    k = max(1, math.ceil(f.nf / MAX_NF))
    base, extra = divmod(f.nf, k)
    return [base + (1 if i < extra else 0) for i in range(k)]


# ---------------------------------------------------------------- drawing
@dataclass
class Built:
    layout: kdb.Layout
    top: kdb.Cell
    fets: dict = field(default_factory=dict)      # name -> [Placed parts]
    caps: dict = field(default_factory=dict)      # name -> Placed
    res: dict = field(default_factory=dict)       # name -> Placed
    rings: dict = field(default_factory=dict)     # "n", "p", cap name -> Placed ring
    router: Router | None = None
    pins: dict = field(default_factory=dict)      # pin -> box
    supply_straps: dict = field(default_factory=dict)   # (device, part) -> met2 strap to the other ring
    bbox: kdb.Box | None = None
    outline: kdb.Box | None = None                # the cell outline from the placement (DBU)
    seconds: float = 0.0


def _row(ly, d: Design, kind: str, order: list[str], rules: dict | None):
    """Device parts of one row, left to right, bboxes bottom-aligned at y = 0 from x = 0.
    Returns [(fet, part Device, rel_x, rel_y)] and the row bbox (relative)."""
    items = []
    x = 0
    gap = P.um(DEV_GAP)
    for n in _ordered([k for k, f in d.fets.items() if f.kind == kind], order):
        f = d.fets[n]
        wf = _finger(f)
        parts = _parts(f)
        for k, nf in enumerate(parts):
            suffix = f"_{'abcdefgh'[k]}" if len(parts) > 1 else ""
            fn = P.nfet if kind == "n" else P.pfet
            dev = fn(ly, wf, f.l, nf=nf, name=f"{n}{suffix}", d_strap=True, lvt=f.lvt,
                     rules=(rules or {}).get(n))
            bb = dev.bbox()
            items.append((f, dev, x - bb.left, -bb.bottom))
            x += bb.width() + gap
    box = kdb.Box()
    for f, dev, rx, ry in items:
        box += dev.bbox().moved(rx, ry)
    return items, box


def mim_device(layout: kdb.Layout, c: Cap, rules: dict | None = None) -> P.Device:
    """The MiM cell of capacitor c as the core draws it (top plate brought down to met2)."""
    return P.mim_cap(layout, c.w, c.l, name=c.name, tab=CAP_TAB, top_m2=True, top_m2_pos=CAP_TOP_POS,
                     rules=(rules or {}).get(c.name))


def cap_ring_outer(dev: P.Device) -> kdb.Box:
    """Outer box of the MiM's own p-tap ring, lower-left at (0, 0)."""
    bb = dev.bbox()
    e = P.um(CAP_MARGIN) + P.um(RING_W) + P.RULES["sdm_enc"]
    return kdb.Box(0, 0, bb.width() + 2 * e, bb.height() + 2 * e)


def place_cap_in_ring(layout: kdb.Layout, cell: kdb.Cell, dev: P.Device, x0: int, y0: int,
                      mirror: bool = False):
    """Place the MiM with its ring's outer lower-left corner at (x0, y0) DBU; mirror=True flips
    it left-right (top-plate stack on the left, bottom-plate tab on the right).
    Returns (placed MiM, placed ring, ring outer box)."""
    t = kdb.Trans(2, True, 0, 0) if mirror else kdb.Trans()
    bb = dev.bbox().transformed(t)
    cm = P.um(CAP_MARGIN)
    ring_out = P.um(RING_W) + P.RULES["sdm_enc"]
    e = cm + ring_out
    pl = dev.place(cell, x0 + e - bb.left, y0 + e - bb.bottom, rot=180 if mirror else 0, mirror=mirror, dbu=True)
    keep = pl.bbox().enlarged(cm, cm)
    ring = P.ptap_ring(layout, keep, width=RING_W, name=f"ring_{dev.cell.name}").place(cell, 0, 0)
    return pl, ring, keep.enlarged(ring_out, ring_out)


def draw(layout: kdb.Layout, design: Design | None = None, top: str = TOP,
         rules: dict | None = None, route: bool = True, leave_out_rings: tuple = ()) -> Built:
    """Draw the core into `layout`.  rules: {device or cap name: primitive rule overrides}
    (planted-fault cases only).  route=False leaves the signal routing out (debug).
    leave_out_rings: p-tap guard rings to leave out ("n" = the nfet row's ring, or a MiM's
    name), removed once everything else is drawn and routed (planted-fault cases only)."""
    t0 = time.monotonic()
    d = design or load()
    cell = layout.create_cell(top)
    out = Built(layout, cell)
    um = P.um
    s_enc = P.RULES["sdm_enc"]
    bw = um(RING_W)
    ring_out = bw + s_enc                         # keep-out box -> ring outer edge

    # ---------------- MiM cells (placed below, once the rows are known)
    capdev = {n: mim_device(layout, d.caps[n], rules) for n in _ordered(list(d.caps), ORDER_C + ORDER_C_SIDE)}
    row_caps = [n for n in _ordered(list(d.caps), ORDER_C) if n not in ORDER_C_SIDE]
    side_caps = [n for n in ORDER_C_SIDE if n in d.caps]

    def cap_outer(n):
        return cap_ring_outer(capdev[n])

    def place_cap(n, x0, y0):
        out.caps[n], out.rings[n], outer = place_cap_in_ring(layout, cell, capdev[n], x0, y0, n in CAP_MIRROR)
        return outer

    outers = {}                # p-tap ring outer boxes (for the vss straps)
    # bottom row: rings top-aligned, left to right from x = 0
    row_h = max((cap_outer(n).height() for n in row_caps), default=0)
    x = 0
    for n in row_caps:
        ob = cap_outer(n)
        outers[n] = place_cap(n, x, row_h - ob.height())
        x += ob.width() + um(RING_GAP)
    y_above = row_h + um(RING_GAP) if row_caps else 0

    # ---------------- resistor block (left, above the MiM row)
    res_items = []
    for n in _ordered([k for k in d.res if k not in ORDER_R_RIGHT], ORDER_R):
        r = d.res[n]
        dev = P.res_xhigh_po_0p35(layout, r.l, seg_max=RES_SEG_MAX, name=n, rules=(rules or {}).get(n))
        res_items.append((r, dev))
    y_res = (row_h + um(RES_CLEAR)) if row_caps else 0
    x = um(RES_CLEAR)
    res_right = 0
    for r, dev in res_items:
        bb = dev.bbox()
        pl = dev.place(cell, x - bb.left, y_res - bb.bottom, dbu=True)
        out.res[r.name] = pl
        x += bb.width() + um(RES_GAP)
        res_right = pl.bbox().right
    res_top = max((pl.bbox().top for pl in out.res.values()), default=y_res)

    # ---------------- nfet row (one p-tap ring), right of the resistor block
    items_n, box_n = _row(layout, d, "n", ORDER_N, rules)
    chb, cht = (t * 500 + 250 for t in CH_TRACKS["n"])
    keep_rel = kdb.Box(box_n.left - um(RING_MARGIN_X), box_n.bottom - chb,
                       box_n.right + um(RING_MARGIN_X), box_n.top + cht)
    nx0 = (res_right + um(RES_CLEAR) + ring_out) if res_items else ring_out
    ny0 = y_above + ring_out
    dx, dy = nx0 - keep_rel.left, ny0 - keep_rel.bottom
    keep_n = keep_rel.moved(dx, dy)
    for f, dev, rx, ry in items_n:
        pl = dev.place(cell, rx + dx, ry + dy, dbu=True)
        out.fets.setdefault(f.name, []).append(pl)
    ring_n = P.ptap_ring(layout, keep_n, width=RING_W, name="ring_nfet").place(cell, 0, 0)
    out.rings["n"] = ring_n
    outer_n = keep_n.enlarged(ring_out, ring_out)
    outers["n"] = outer_n

    # ---------------- pfet row (one n-tap ring) above everything
    items_p, box_p = _row(layout, d, "p", ORDER_P, rules)
    chb, cht = (t * 500 + 250 for t in CH_TRACKS["p"])
    keep_rel = kdb.Box(box_p.left - um(RING_MARGIN_X), box_p.bottom - chb,
                       box_p.right + um(RING_MARGIN_X), box_p.top + cht)
    nwell_enc = P.RULES["nwell_enc"]
    ring_out_p = um(RING_W_P) + s_enc
    px0 = ring_out_p + nwell_enc
    py0 = max(outer_n.top + s_enc, res_top + um(RES_CLEAR)) + um(ROW_GAP) + nwell_enc + ring_out_p
    dx, dy = px0 - keep_rel.left, py0 - keep_rel.bottom
    keep_p = keep_rel.moved(dx, dy)
    for f, dev, rx, ry in items_p:
        pl = dev.place(cell, rx + dx, ry + dy, dbu=True)
        out.fets.setdefault(f.name, []).append(pl)
    ring_p = P.ntap_ring(layout, keep_p, width=RING_W_P, name="ring_pfet").place(cell, 0, 0)
    out.rings["p"] = ring_p
    nwell_p = keep_p.enlarged(ring_out_p + nwell_enc, ring_out_p + nwell_enc)

    # ---------------- resistors right of the nfet ring
    x = outer_n.right + s_enc + um(RES_CLEAR)
    right_edge = outer_n.right + um(RING_GAP)
    for n in [k for k in ORDER_R_RIGHT if k in d.res]:
        r = d.res[n]
        dev = P.res_xhigh_po_0p35(layout, r.l, seg_max=RES_SEG_MAX, name=n, rules=(rules or {}).get(n))
        bb = dev.bbox()
        pl = dev.place(cell, x - bb.left, y_res - bb.bottom, dbu=True)
        out.res[n] = pl
        x += bb.width() + um(RES_GAP)
        right_edge = pl.bbox().right + um(RES_CLEAR) + s_enc

    # ---------------- side column of MiMs, right of both transistor rows, from the MiM row up
    xs = max(right_edge, nwell_p.right + um(ROW_GAP) + s_enc)
    y = y_above
    for n in side_caps:
        ob = cap_outer(n)
        outers[n] = place_cap(n, xs, y)
        y += ob.height() + um(RING_GAP)

    # ---------------- met1 straps between p-tap rings RING_GAP apart (one vss mesh)
    straps = []
    g = um(RING_GAP)
    keys = list(outers)
    for ia, ka in enumerate(keys):
        for kb in keys[ia + 1:]:
            a, b = outers[ka], outers[kb]
            if a.left > b.left:
                a, b = b, a
            y0, y1 = max(a.bottom, b.bottom), min(a.top, b.top)
            if b.left - a.right == g and y1 - y0 >= um(1.0):
                straps.append(P.rect(cell, "met1", kdb.Box(a.right, y0, b.left, y1)))
                continue
            a, b = outers[ka], outers[kb]
            if a.bottom > b.bottom:
                a, b = b, a
            x0, x1 = max(a.left, b.left), min(a.right, b.right)
            if b.bottom - a.top == g and x1 - x0 >= um(1.0):
                straps.append(P.rect(cell, "met1", kdb.Box(x0, a.top, x1, b.bottom)))

    # ---------------- source ties to the rings (S on the ring's net): met2 bars from the ring's
    # bottom side to the source strap, one per source column (met1 stays a closed ring)
    # drains on the other supply (e.g. an nfet drain on vdd): a PWR_STRAP_W met2 strap from the
    # drain strap straight to the nearest side of that supply's ring, via arrays where it lands
    # (and on the device's gate strap when the gate is on the same supply)
    pwr_bars = {"vdd": [], "vss": []}
    hand = set()                                # (device, part, terminal) connected by hand
    via_r = (P.RULES["via"], P.RULES["via_space"])
    for n, parts in out.fets.items():
        f = d.fets[n]
        other = "vdd" if f.kind == "n" else "vss"
        if f.d != other:
            continue
        band = ring_p.boxes("B")[0] if f.kind == "n" else ring_n.boxes("B")[1]
        for k, pl in enumerate(parts):
            dm2 = pl.box("D", "met2")
            cx = (dm2.left + dm2.right) // 2 // 5 * 5
            hw2 = min(um(PWR_STRAP_W), dm2.width()) // 2 // 5 * 5
            yc = (dm2.bottom + dm2.top) // 2
            bar = kdb.Box(cx - hw2, min(yc, band.bottom), cx + hw2, max(yc, band.top))
            if not (band.left + 500 <= bar.left and bar.right <= band.right - 500):
                continue                        # not above/below that ring: the router connects it
            P.rect(cell, "met2", bar)
            pwr_bars[other].append(bar)
            out.supply_straps[(n, k)] = bar
            landings = [band]
            hand.add((n, k, "D"))
            if f.g == other:
                landings.append(pl.box("G"))
                hand.add((n, k, "G"))
            for m1 in landings:
                reg = (m1 & bar).enlarged(-P.RULES["m1_via_enc1"], -P.RULES["m1_via_enc1"])
                if m1.height() < m1.width():
                    reg = (m1 & bar).enlarged(-P.RULES["m1_via_enc1"], -P.RULES["m1_via_enc"])
                if not P.cut_array(cell, "via", reg, *via_r):
                    raise RuntimeError(f"{n}: no via fits where the supply strap lands on {m1}")

    ties = {"n": [], "p": []}
    hw = 130
    for n, parts in out.fets.items():
        f = d.fets[n]
        ring = ring_n if f.kind == "n" else ring_p
        ring_net = "vss" if f.kind == "n" else "vdd"
        if f.b != ring_net:
            raise ValueError(f"{n}: body {f.b}, but its ring is {ring_net}")
        if f.s != ring_net:
            continue
        band = ring.boxes("B")[0]           # bottom side
        yb = (band.bottom + band.top) // 2 // 5 * 5
        for pl in parts:
            strap = pl.box("S")
            ys = (strap.bottom + strap.top) // 2 // 5 * 5
            for col in pl.boxes("S", "met1")[1:]:
                # the strap must enclose the via by 0.085 left and right (via.5a, directional)
                cx = min(max((col.left + col.right) // 2 // 5 * 5, strap.left + 160), strap.right - 160)
                if any(b.left - 600 < cx < b.right + 600 and b.top >= yb - 160 and b.bottom <= yb + 160
                       for b in pwr_bars[ring_net]):
                    continue                    # a supply strap lands right there
                bar = P.rect(cell, "met2", kdb.Box(cx - hw, yb - 160, cx + hw, ys + 160))
                for yv in (yb, ys):
                    P.rect(cell, "via", kdb.Box(cx - 75, yv - 75, cx + 75, yv + 75))
                ties[f.kind].append(bar)

    # ---------------- cell outline and pins
    # the body from this generator's own placement (not from the drawn shapes): every p-tap
    # ring's outer box plus its psdm, the pfet n-well and the resistors hold everything drawn;
    # sign-off compares the GDS bounding box with this outline (layout.json), so a shape drawn
    # outside the placement shows up as a mismatch
    body = kdb.Box()
    for ob in outers.values():
        body += ob.enlarged(s_enc, s_enc)
    body += nwell_p
    for pl in out.res.values():
        body += pl.bbox()
    e = um(EDGE)
    outline = kdb.Box(body.left - e, body.bottom, body.right + e, body.top)
    out.outline = outline
    # power pins: vdd on the n-tap ring top side, vss on the bottom side of a MiM ring
    pw = um(PWR_PIN_W)
    top_band = ring_p.boxes("B")[1]
    cx = (top_band.left + top_band.right) // 2 // 5 * 5
    vdd_pad = kdb.Box(cx - pw // 2, top_band.bottom, cx + pw // 2, outline.top)
    vss_ring = out.rings[row_caps[len(row_caps) // 2]] if row_caps else ring_n
    bot_band = vss_ring.boxes("B")[0]
    cx = (bot_band.left + bot_band.right) // 2 // 5 * 5
    vss_pad = kdb.Box(cx - pw // 2, outline.bottom, cx + pw // 2, bot_band.top)
    for pad, band in ((vdd_pad, top_band), (vss_pad, bot_band)):
        P.rect(cell, "met2", pad)
        P.cut_array(cell, "via", (pad & band).enlarged(-P.RULES["m1_via_enc1"], -P.RULES["m1_via_enc1"]),
                    P.RULES["via"], P.RULES["via_space"])
    out.pins["vdd"] = P.pin(cell, "met2", vdd_pad & kdb.Box(vdd_pad.left, outline.top - 500, vdd_pad.right,
                                                            outline.top), "vdd")
    out.pins["vss"] = P.pin(cell, "met2", vss_pad & kdb.Box(vss_pad.left, outline.bottom, vss_pad.right,
                                                            outline.bottom + 500), "vss")

    # ---------------- router set-up: every met1/met2 shape with its net
    r = Router(cell, outline)
    out.router = r
    named: dict = {}

    def name_shape(layer, box, net):
        named[(layer, box.left, box.bottom, box.right, box.top)] = net

    for n, parts in out.fets.items():
        f = d.fets[n]
        for k, pl in enumerate(parts):
            nets = {"D": f.d, "G": f.g, "S": f.s}
            for tname, net in nets.items():
                for t in pl.terms[tname]:
                    name_shape(t.layer, t.box, net)
            if (n, k, "G") not in hand:
                r.terminal(f.g, "met1", pl.box("G"), f"{n}.G{k}")
            if (n, k, "D") not in hand:
                r.terminal(f.d, "met2", pl.box("D", "met2"), f"{n}.D{k}")
            ring_net = "vss" if f.kind == "n" else "vdd"
            if f.s != ring_net:
                r.terminal(f.s, "met1", pl.box("S"), f"{n}.S{k}")
    for n, pl in out.caps.items():
        c = d.caps[n]
        for t in pl.terms["CTOP"]:
            name_shape(t.layer, t.box, c.top)
        for t in pl.terms["CBOT"]:
            name_shape(t.layer, t.box, c.bottom)
        r.terminal(c.top, "met2", pl.box("CTOP", "met2"), f"{n}.top")
        r.terminal(c.bottom, "met2", pl.box("CBOT", "met2"), f"{n}.bot")
        capm = pl.boxes("CBOT", "met3")[1].enlarged(-P.RULES["m3_capm_enc"], -P.RULES["m3_capm_enc"])
        for lay in ("met1", "met2"):
            r.block_area(lay, capm.enlarged(um(CAP_KEEP), um(CAP_KEEP)))
    for n, pl in out.res.items():
        rr = d.res[n]
        for key, net in (("A", rr.a), ("B", rr.b)):
            name_shape("met1", pl.box(key), net)
            r.terminal(net, "met1", pl.box(key), f"{n}.{key}")
    for ring_key, net in [("p", "vdd")] + [(k, "vss") for k in out.rings if k != "p"]:
        group = "vdd_ring" if net == "vdd" else "vss_rings"
        for b in out.rings[ring_key].boxes("B"):
            name_shape("met1", b, net)
            r.terminal(net, "met1", b, group=group)
    for b in straps:
        name_shape("met1", b, "vss")
        r.terminal("vss", "met1", b, group="vss_rings")
    for kind, net in (("n", "vss"), ("p", "vdd")):
        for b in ties[kind] + pwr_bars[net]:
            name_shape("met2", b, net)
    name_shape("met2", vdd_pad, "vdd")
    name_shape("met2", vss_pad, "vss")
    r.add_drawn(cell, named)
    # signal pins on the left (and right) edge, ordered by the height of what they feed
    out.pins.update(edge_pins(cell, r, outline, [p for p in d.pins if p not in ("vdd", "vss")],
                              set(PINS_RIGHT), um(PIN), um(1.0)))
    missing = [p for p in d.pins if p not in out.pins]
    if missing:
        raise ValueError(f"pins not placed: {missing}")

    if route:
        r.route(ROUTE_ORDER)
        r.draw(cell)
    for key in leave_out_rings:
        if key == "p" or key not in out.rings:
            raise ValueError(f"no p-tap guard ring {key!r} (have {sorted(k for k in out.rings if k != 'p')})")
        out.rings.pop(key).inst.delete()
    out.bbox = cell.bbox()
    out.seconds = time.monotonic() - t0
    return out


def build(out_dir: Path | None = None, yaml_path: Path = YAML, overrides: dict | None = None,
          rules: dict | None = None, top: str = TOP, route: bool = True,
          leave_out_rings: tuple = ()) -> tuple[Path, str, Built]:
    layout = kdb.Layout()
    layout.dbu = 0.001
    b = draw(layout, load(yaml_path, overrides), top=top, rules=rules, route=route,
             leave_out_rings=leave_out_rings)
    gds = write_cell(layout, b, top, out_dir,
                     f"layout/{Path(__file__).name} placement: p-tap ring outer boxes + psdm, pfet n-well, "
                     f"resistors, + EDGE ({EDGE} um) left and right")
    return gds, top, b


def write_cell(layout: kdb.Layout, b, top: str, out_dir: Path | None, source: str,
               extra: dict | None = None) -> Path:
    """<out_dir>/<top>.gds (default build/<top>/) and, beside it, the generator's own area figure
    (OUTLINE_JSON): the outline its placement gives (b.outline; pgflow/signoff.py checks the GDS
    bounding box against it), `source` saying how it was made, and `extra` keys.  Returns the GDS."""
    dd = Path(out_dir) if out_dir else cell_build(top)
    dd.mkdir(parents=True, exist_ok=True)
    gds = dd / f"{top}.gds"
    layout.write(str(gds))
    dbu = layout.dbu
    o = b.outline
    w, h = o.width() * dbu, o.height() * dbu
    data = {"top": top, "gds": gds.name, "dbu_um": dbu,
            "outline_um": [round(v * dbu, 6) for v in (o.left, o.bottom, o.right, o.top)],
            "width_um": round(w, 6), "height_um": round(h, 6), "area_mm2": w * h * 1e-6,
            "from": source, **(extra or {})}
    (dd / OUTLINE_JSON).write_text(json.dumps(data, indent=1) + "\n")
    return gds


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--yaml", default=str(YAML))
    ap.add_argument("--out", default=None)
    ap.add_argument("--no-route", action="store_true")
    a = ap.parse_args(argv)
    gds, top, b = build(Path(a.out) if a.out else None, Path(a.yaml), route=not a.no_route)
    bb = b.bbox
    w, h = bb.width() / 1000, bb.height() / 1000
    print(f"wrote {gds} (top {top}): bbox {w:.2f} x {h:.2f} um = {w * h:.0f} um2 = {w * h * 1e-6:.5f} mm2; "
          f"{b.seconds:.1f} s")
    o = b.outline
    print(f"wrote {gds.parent / OUTLINE_JSON}: outline from the placement "
          f"{o.width() / 1000:.2f} x {o.height() / 1000:.2f} um")
    if b.router and b.router.results:
        for n, v in sorted(b.router.report().items()):
            print(f"  route {n:6s} {v['length_um']:8.1f} um  {v['vias']:3d} vias")
    return 0


if __name__ == "__main__":
    sys.exit(main())
