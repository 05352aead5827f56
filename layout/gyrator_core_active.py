"""gyrator_core_active: the layout of the redesigned core without its tuning capacitors C1/C2.

    python layout/gyrator_core_active.py            -> build/gyrator_core_active/gyrator_core_active.gds
    python layout/gyrator_core_active.py --out DIR

The cell holds every device of design/gyrator_core.yaml except the bank capacitors (C1, C2):
their nodes v2, v1 and c2s are pins on the cell edge, so the banks attach from outside (the
post-layout benches hang parametric cap_mim_m3_1 there, pgflow/postlayout.py).  Every size comes
from the yaml at run time; nothing here repeats a value from it.

Floorplan: SHELVES, bottom to top; each shelf holds BLOCKS left to right.  A block is one row of
device parts inside its own ring:
    "n"     nfets with body vss in a p-tap ring (vss)
    "p"     pfets with body vdd in an n-tap ring (vdd)
    "pw"    a pfet whose body is its own net (M3: body = source = v2) in an n-tap ring on that net
    "iso"   nfets whose body is their source, each in its own p-well hole of ONE deep n-well
            (layout/isowell.py: p-tap ring per hole on the body net, n-tap ring on vdd)
    "mim"   one MiM in its own p-tap ring (vss)
    "res"   resistors (substrate body) in a p-tap ring (vss)
Devices with more than MAX_NF fingers (MOS capacitors: MAX_NF_CAP) are split into equal parallel
parts (Netgen adds their W).  Everything is inside one outer p-tap guard ring on vss ("core"
ring, checked by pgflow/ringcheck.py's outer-ring check).

Supplies: every block ring on vss / vdd carries a met3 rail over its bottom band (RAIL_W wide),
joined to the source ties (met2 bars) by via2; the rails run to two met3 trunks on the left
(vss) and right (vdd) edges, which hold the vss / vdd pins.  Signal nets are routed by
layout/router.py (met1 horizontal / met2 vertical); the port `in` first.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import primitives as P  # noqa: E402
from layout.gyrator_core_v1 import mim_device, write_cell  # noqa: E402
from layout.router import Router, edge_pins  # noqa: E402
from pgflow import design as _design  # noqa: E402
from pgflow.design import Design  # noqa: E402
from pgflow.paths import REPO, cell_build  # noqa: E402

TOP = "gyrator_core_active"
YAML = REPO / "design" / "gyrator_core.yaml"
# nets whose resistance the R+C extraction leaves out (written to layout.json "rc_ignore", read by
# `python -m pgflow.pex ... --rc-ignore @layout.json`): the supplies and the bias lines, DC or
# AC-grounded by their bypass; their ~120k small resistors (MOS-capacitor fingers, rails) would swamp
# the AC benches (measured: 128k R with them, 7.5k without); they keep their capacitance
RC_IGNORE = ("vss", "vdd", "vb2", "vbp", "vbpb", "vbn1", "vbn6", "vg3", "vtn", "vtp", "band", "ibb")

# ---------------------------------------------------------------- floorplan (orders, not sizes)
SHELVES = [
    [("mim", ["CC3"]), ("mim", ["CC9"]), ("mim", ["CC1"]), ("mim", ["CC6"])],
    [("res", ["RT9", "RU9", "RB3"]), ("n", ["M7", "M1", "M6", "MTN", "MSWB"]), ("res", ["RB1", "RB6", "RS2"])],
    [("iso", ["M4", "M2", "M9", "M5"])],
    [("p", ["MPI", "MPIB", "MRB", "MP2", "MTP"]), ("pw", ["M3"])],
    [("n", ["MCB2"])],
    [("p", ["MCBP", "MCBB"])],
]
ROUTE_ORDER = ["in", "e", "v2", "v1", "v4", "v3", "g9", "g1", "g6", "g3", "vbpb", "c2s"]
MAX_NF = 24                   # parts of at most this many fingers
MAX_NF_CAP = 10               # MOS capacitors (L = 4 um fingers)
CAP_ROW_LEN = 235.0           # um: MOS-capacitor parts wrap into several rows past this length
DEV_GAP = 1.2                 # um between device bboxes in a row
RING_W = 0.34                 # tap ring band
RING_W_PWR = 0.8              # vss / vdd block rings (the sources' current runs in them)
RING_MARGIN_X = 1.0           # um between a row's devices and its ring keep-out, left/right
CH_BELOW, CH_ABOVE = 3.75, 3.25   # um routing channel below / above the devices inside a ring
ROW_PITCH_GAP = 3.0           # um between wrapped rows of one block
RAIL_W = 3.0                  # um, met3 supply rail over a ring's bottom band
TRUNK_W = 6.0                 # um, met3 supply trunk on the left / right edge
EDGE = 2.0                    # um routing space between the outer ring and the blocks
PIN = 0.6                     # um, signal pin square (met2)
PWR_PIN_W = 4.0
CAP_MARGIN = 1.0              # um between a MiM cell's bbox and its ring keep-out
CAP_TAB = 2.0
CAP_KEEP = 0.5                # um around capm kept free of met1/met2 routes
RES_SEG_MAX = 9.0
RES_GAP = 1.2
# spacing between neighbouring blocks' outer boxes (every layer of the block included), by the
# kinds of their outer edges: "p" psdm of a p-tap ring, "n" n-well, "dnw" the deep n-well
# group's n-well ring (layout/isowell.py keep-out), in um
GAP = {("p", "p"): 0.6, ("p", "n"): 1.6, ("n", "n"): 1.6, ("p", "dnw"): 0.6, ("n", "dnw"): 4.6,
       ("dnw", "dnw"): 6.4}
EDGE_KIND = {"n": "p", "mim": "p", "res": "p", "p": "n", "pw": "n", "iso": "dnw"}


def gap(a: str, b: str) -> int:
    ka, kb = EDGE_KIND[a], EDGE_KIND[b]
    return P.um(GAP.get((ka, kb), GAP.get((kb, ka))))


def load(path: Path = YAML, overrides: dict | None = None) -> Design:
    """Read the yaml (pgflow.design); `overrides` {"M7": {"w": 240}} change entries (planted faults)."""
    return _design.load(path, overrides)


def finger(f) -> float:
    """Finger width W/nf on the 5 nm grid (LVS compares W exactly)."""
    wf_nm = f.w * 1000 / f.nf
    if abs(wf_nm - round(wf_nm / 5) * 5) > 1e-6:
        raise ValueError(f"{f.name}: W/nf = {f.w}/{f.nf} is not on the 5 nm grid")
    return round(wf_nm / 5) * 5 / 1000


def is_moscap(f) -> bool:
    return f.d == f.s == f.b


def parts(f) -> list[int]:
    mx = MAX_NF_CAP if is_moscap(f) else MAX_NF
    k = max(1, math.ceil(f.nf / mx))
    base, extra = divmod(f.nf, k)
    return [base + (1 if i < extra else 0) for i in range(k)]


@dataclass
class Block:
    kind: str
    names: list
    ring_net: str = ""
    items: list = field(default_factory=list)      # (name, part index, Device, rel x, rel y)
    size: tuple = (0, 0)                            # outer box size (DBU)
    placed: dict = field(default_factory=dict)      # name -> [Placed]
    ring: object = None                             # Placed ring (or the iso group)
    outer: kdb.Box | None = None                    # placed outer box
    keep: kdb.Box | None = None                     # placed ring keep-out (inside the ring)
    dev: object = None                              # mim / iso Device


@dataclass
class Built:
    layout: kdb.Layout
    top: kdb.Cell
    blocks: list = field(default_factory=list)
    fets: dict = field(default_factory=dict)        # name -> [Placed]
    caps: dict = field(default_factory=dict)
    res: dict = field(default_factory=dict)
    rings: dict = field(default_factory=dict)       # "core" -> Placed outer guard ring, ...
    wells: list = field(default_factory=list)       # isolated p-wells: {member, net, area_um2, perim_um}
    landed: set = field(default_factory=set)        # (device, terminal) reached by a wide route
    wide: object = None                             # the WideRouter
    pins: dict = field(default_factory=dict)
    router: Router | None = None
    outline: kdb.Box | None = None
    bbox: kdb.Box | None = None
    seconds: float = 0.0


def _device(ly, f, nf, name, rules):
    fn = P.nfet if f.kind == "n" else P.pfet
    return fn(ly, finger(f), f.l, nf=nf, name=name, d_strap=True, lvt=f.model.endswith("_lvt"),
              rules=(rules or {}).get(f.name))


def _row_items(ly, d: Design, names, rules, wrap: float | None):
    """Device parts, left to right (wrapping into rows past `wrap` um); bboxes bottom-aligned."""
    rows, x, row = [], 0, []
    gapx = P.um(DEV_GAP)
    for n in names:
        f = d.fets[n]
        ps = parts(f)
        for k, nf in enumerate(ps):
            dev = _device(ly, f, nf, f"{n}_{'abcdefghijklmnop'[k]}" if len(ps) > 1 else n, rules)
            bb = dev.bbox()
            if wrap is not None and row and x + bb.width() > P.um(wrap):
                rows.append(row)
                row, x = [], 0
            row.append([n, k, dev, x - bb.left, -bb.bottom])
            x += bb.width() + gapx
    if row:
        rows.append(row)
    # stack rows: row 0 at the bottom
    items, y = [], 0
    for r in rows:
        h = max(it[2].bbox().height() for it in r)
        for it in r:
            it[4] += y
            items.append(tuple(it))
        y += h + P.um(CH_BELOW + CH_ABOVE + ROW_PITCH_GAP)
    box = kdb.Box()
    for n, k, dev, rx, ry in items:
        box += dev.bbox().moved(rx, ry)
    return items, box


def make_block(ly, d: Design, kind: str, names: list, rules, items: list | None = None) -> Block:
    b = Block(kind, list(names))
    s_enc = P.RULES["sdm_enc"]
    if kind == "mim":
        c = d.caps[names[0]]
        b.dev = mim_device(ly, c, rules)
        b.ring_net = "vss"
        bb = b.dev.bbox()
        e = P.um(CAP_MARGIN) + P.um(RING_W) + 2 * s_enc
        b.size = (bb.width() + 2 * e, bb.height() + 2 * e)
        return b
    if kind == "res":
        b.ring_net = "vss"
        x = 0
        for n in names:
            r = d.res[n]
            if r.model == "res_xhigh_po_0p35":
                dev = P.res_xhigh_po_0p35(ly, r.l, seg_max=RES_SEG_MAX, name=n, rules=(rules or {}).get(n))
            else:
                from layout.res_poly import res_high_po
                dev = res_high_po(ly, r.w, r.l, name=n, rules=(rules or {}).get(n))
            bb = dev.bbox()
            b.items.append((n, 0, dev, x - bb.left, -bb.bottom))
            x += bb.width() + P.um(RES_GAP)
        box = kdb.Box()
        for *_, dev, rx, ry in b.items:
            box += dev.bbox().moved(rx, ry)
        m = P.um(1.5)
        b.keep = kdb.Box(box.left - m, box.bottom - m, box.right + m, box.top + m)
        e = P.um(RING_W_PWR) + 2 * s_enc
        b.size = (b.keep.width() + 2 * e, b.keep.height() + 2 * e)
        return b
    if kind == "iso":
        from layout.isowell import iso_group
        members = []
        for n in names:
            f = d.fets[n]
            if f.b != f.s:
                raise ValueError(f"{n}: an isolated p-well device has body = source (body {f.b}, source {f.s})")
            ps = parts(f)
            if len(ps) > 1:
                raise ValueError(f"{n}: {f.nf} fingers > MAX_NF in an isolated well")
            members.append((_device(ly, f, f.nf, n, rules), f.b))
        # dummy poly at both ends of every member (matched structures); no VDD label: the
        # core's own pin names the net
        b.dev = iso_group(ly, members, name="iso_group", dummies=True, vdd_label=None)
        b.ring_net = "vdd"
        bb = b.dev.bbox()          # the group's n-well outer box (GAP["dnw"] is counted from it)
        b.size = (bb.width(), bb.height())
        return b
    if items is None:
        b.items, box = _row_items(ly, d, names, rules, None)
    else:
        b.items, box = items, kdb.Box()
        for n, k, dev, rx, ry in items:
            box += dev.bbox().moved(rx, ry)
    fets = [d.fets[n] for n in names]
    if kind == "n":
        b.ring_net = "vss"
    elif kind == "p":
        b.ring_net = "vdd"
    else:   # "pw": the pfet's own body net
        b.ring_net = fets[0].b
    for f in fets:
        if f.b != b.ring_net:
            raise ValueError(f"{f.name}: body {f.b}, but its block ring is {b.ring_net}")
    b.keep = kdb.Box(box.left - P.um(RING_MARGIN_X), box.bottom - P.um(CH_BELOW),
                     box.right + P.um(RING_MARGIN_X), box.top + P.um(CH_ABOVE))
    rw = P.um(RING_W_PWR if b.ring_net in ("vss", "vdd") else RING_W)
    e = rw + s_enc + (P.RULES["nwell_enc"] if kind in ("p", "pw") else s_enc)
    b.size = (b.keep.width() + 2 * e, b.keep.height() + 2 * e)
    return b


def cap_blocks(ly, d: Design, kind: str, names: list, rules) -> list:
    """MOS-capacitor parts wrapped into rows of CAP_ROW_LEN, one block (ring) per row."""
    items, _ = _row_items(ly, d, names, rules, CAP_ROW_LEN)
    rows: dict = {}
    for it in items:
        rows.setdefault(it[4], []).append(it)
    out = []
    for ry in sorted(rows):
        b = make_block(ly, d, kind, sorted({it[0] for it in rows[ry]}, key=names.index), rules,
                       items=[(n, k, dev, rx, ry2 - ry) for n, k, dev, rx, ry2 in rows[ry]])
        out.append(b)
    return out


def place_block(ly, cell, b: Block, x0: int, y0: int, out: Built) -> None:
    """Place block b with its outer box's lower-left corner at (x0, y0)."""
    s_enc = P.RULES["sdm_enc"]
    b.outer = kdb.Box(x0, y0, x0 + b.size[0], y0 + b.size[1])
    if b.kind == "mim":
        bb = b.dev.bbox()
        e = P.um(CAP_MARGIN) + P.um(RING_W) + 2 * s_enc
        pl = b.dev.place(cell, x0 + e - bb.left, y0 + e - bb.bottom, dbu=True)
        b.placed[b.names[0]] = [pl]
        out.caps[b.names[0]] = pl
        b.keep = pl.bbox().enlarged(P.um(CAP_MARGIN), P.um(CAP_MARGIN))
        b.ring = P.ptap_ring(ly, b.keep, width=RING_W, name=f"ring_{b.names[0]}").place(cell, 0, 0)
        return
    if b.kind == "iso":
        ko = b.dev.bbox()
        pl = b.dev.place(cell, x0 - ko.left, y0 - ko.bottom, dbu=True)
        b.ring = pl
        for n in b.names:
            b.placed[n] = [pl]
            out.fets[n] = [pl]
        for w in b.dev.params["wells"]:
            hole = kdb.DBox(*w["hole_um"]).moved(P.to_um(x0 - ko.left), P.to_um(y0 - ko.bottom))
            out.wells.append({**w, "hole_um": [round(v, 4) for v in (hole.left, hole.bottom, hole.right, hole.top)]})
        return
    rw = P.um(RING_W_PWR if b.ring_net in ("vss", "vdd") else RING_W)
    e = rw + s_enc + (P.RULES["nwell_enc"] if b.kind in ("p", "pw") else s_enc)
    dx, dy = x0 + e - b.keep.left, y0 + e - b.keep.bottom
    b.keep = b.keep.moved(dx, dy)
    for n, k, dev, rx, ry in b.items:
        pl = dev.place(cell, rx + dx, ry + dy, dbu=True)
        b.placed.setdefault(n, []).append(pl)
        (out.res if b.kind == "res" else out.fets).setdefault(n, []).append(pl)
    ring_fn = P.ntap_ring if b.kind in ("p", "pw") else P.ptap_ring
    b.ring = ring_fn(ly, b.keep, width=P.to_um(rw), name=f"ring_{b.kind}_{b.names[0]}").place(cell, 0, 0)


def _via_grid(cell, cut: str, box: kdb.Box) -> list:
    size, space = P.RULES[P.CUTS[cut][0]], P.RULES[P.CUTS[cut][1]]
    return P.cut_array(cell, cut, box, size, space)


def draw(layout: kdb.Layout, design: Design | None = None, top: str = TOP, rules: dict | None = None,
         route: bool = True, leave_out_rings: tuple = ()) -> Built:
    """Draw the cell into `layout`.  rules: {device name: primitive rule overrides} (planted faults
    only); leave_out_rings: ring keys to delete after routing ("core" = the outer guard ring, or a
    MiM's name; planted faults only)."""
    t0 = time.monotonic()
    d = design or load()
    missing = [n for n in d.active().names()
               if not any(n in names for shelf in SHELVES for _, names in shelf)]
    if missing:
        raise ValueError(f"devices of the yaml with no place in SHELVES: {missing}")
    cell = layout.create_cell(top)
    out = Built(layout, cell)
    um = P.um
    s_enc = P.RULES["sdm_enc"]

    # ---------------- blocks, shelf by shelf (bottom up), left to right
    shelves = []
    for shelf in SHELVES:
        if len(shelf) == 1 and all(is_moscap(d.fets[n]) for n in shelf[0][1] if n in d.fets):
            # MOS capacitors: one block (its own ring) per row of CAP_ROW_LEN, so no diffusion
            # is more than 15 um from a tap (LU.2 / LU.3)
            shelves += [[b] for b in cap_blocks(layout, d, shelf[0][0], shelf[0][1], rules)]
        else:
            shelves.append([make_block(layout, d, kind, names, rules) for kind, names in shelf])
    widths = []
    for sh in shelves:
        w = sum(b.size[0] for b in sh) + sum(gap(a.kind, b.kind) for a, b in zip(sh, sh[1:]))
        widths.append(w)
    wmax = max(widths)
    x_left = um(EDGE + TRUNK_W + EDGE)
    y = um(EDGE)
    prev = None
    for sh, w in zip(shelves, widths):
        if prev is not None:
            y = max(y, max(pb.outer.top for pb in prev) + max(gap(a.kind, b.kind) for a in prev for b in sh))
        x = x_left + (wmax - w) // 2 // 5 * 5
        for i, b in enumerate(sh):
            if i:
                x += gap(sh[i - 1].kind, b.kind)
            place_block(layout, cell, b, x, y, out)
            x = b.outer.right
        prev = sh
        out.blocks.extend(sh)
    body = kdb.Box()
    for b in out.blocks:
        body += b.outer
    # outer guard ring: around every block and the two supply trunks
    trunk_l = kdb.Box(body.left - um(EDGE) - um(TRUNK_W), body.bottom, body.left - um(EDGE), body.top)
    trunk_r = kdb.Box(body.right + um(EDGE), body.bottom, body.right + um(EDGE) + um(TRUNK_W), body.top)
    core_keep = kdb.Box(trunk_l.left - um(EDGE), body.bottom - um(EDGE), trunk_r.right + um(EDGE),
                        body.top + um(EDGE))
    ring_core = P.ptap_ring(layout, core_keep, width=RING_W_PWR, name="ring_core").place(cell, 0, 0)
    out.rings["core"] = ring_core
    core_outer = core_keep.enlarged(um(RING_W_PWR) + 2 * s_enc, um(RING_W_PWR) + 2 * s_enc)
    m = um(EDGE)
    # pins on the left, right and top edges; nothing is drawn below the outer ring
    out.outline = kdb.Box(core_outer.left - m, core_outer.bottom, core_outer.right + m, core_outer.top + m)
    return _finish(layout, cell, d, out, trunk_l, trunk_r, route, leave_out_rings, t0)


PINS_RIGHT = ["v2", "v1", "c2s"]            # the bank nodes (the banks sit right of the core); the rest left
TIE_HW = 150                                 # half width of a met2 tie bar (holds via2 at 0.04/0.085)


def _enc(box: kdb.Box, across: int, along: int) -> kdb.Box:
    """`box` shrunk by `along` in its long direction and `across` in its short one."""
    if box.width() >= box.height():
        return box.enlarged(-along, -across)
    return box.enlarged(-across, -along)


def _band_vias(cell, m1: kdb.Box, bar: kdb.Box, rail: bool) -> None:
    """via1 (and via2 up to the rail) where the met2 `bar` crosses the met1 `m1` (each layer
    encloses the cut by the rule's larger value along its own long direction)."""
    R = P.RULES
    reg = _enc(m1, R["m1_via_enc"], R["m1_via_enc1"]) & _enc(bar, R["m2_via_enc"], R["m2_via_enc1"])
    if reg.empty() or not _via_grid(cell, "via", reg):
        raise RuntimeError(f"no via1 fits where {bar} crosses {m1}")
    if rail:
        reg = _enc(m1, 0, 0) & _enc(bar, R["m2_via2_enc"], R["m2_via2_enc1"])
        if reg.empty() or not _via_grid(cell, "via2", reg):
            raise RuntimeError(f"no via2 fits where {bar} crosses {m1}")


def _terms_of(b: Block, pl, name: str, key: str):
    """Terminal boxes of device `name` in block b (iso members: keys 'NAME.G' etc.)."""
    if b.kind == "iso":
        return pl.boxes(f"{name}.{key}")
    return pl.boxes(key)


def _finish(layout, cell, d, out, trunk_l, trunk_r, route, leave_out_rings, t0):
    um = P.um
    named: dict = {}

    def name_shape(layer, box, net):
        named[(layer, box.left, box.bottom, box.right, box.top)] = net

    # ---------------- supply trunks (met3) and rails over the rings' bands
    rails = []
    trunk_l = kdb.Box(trunk_l.left, out.rings["core"].boxes("B")[0].bottom, trunk_l.right, out.outline.top)
    trunk_r = kdb.Box(trunk_r.left, out.rings["core"].boxes("B")[0].top + um(1.0), trunk_r.right, out.outline.top)
    P.rect(cell, "met3", trunk_l)
    P.rect(cell, "met3", trunk_r)
    core_bot = out.rings["core"].boxes("B")[0]
    P.via_stack(cell, core_bot & trunk_l, "met1", "met3")
    rail_of = {}                      # block index -> (rail box, band box)
    for i, b in enumerate(out.blocks):
        if b.kind in ("mim", "pw"):
            continue
        if b.kind == "iso":
            band = b.ring.boxes("VDD")[1]          # top side of the n-tap ring
        else:
            band = b.ring.boxes("B")[0]
        net = b.ring_net
        yc = (band.bottom + band.top) // 2 // 5 * 5
        hw = um(RAIL_W) // 2 // 5 * 5
        if net == "vss":
            rail = kdb.Box(trunk_l.left, yc - hw, band.right, yc + hw)
        else:
            rail = kdb.Box(band.left, yc - hw, trunk_r.right, yc + hw)
        P.rect(cell, "met3", rail)
        rails.append(rail)
        rail_of[i] = (rail, band)
        # band -> rail stacks at both ends of the band (rings without tie bars get them too)
        for x in (band.left + um(0.6), band.right - um(0.6) - um(0.5)):
            pad = kdb.Box(x, band.bottom, x + um(0.5), band.top)
            P.via_stack(cell, pad, "met1", "met3")
            name_shape("met2", pad if pad.height() >= 260 else pad, net)
    # MiM rings: met1 straps from their bottom band down to the core ring
    straps = []
    for b in out.blocks:
        if b.kind != "mim":
            continue
        band = b.ring.boxes("B")[0]
        cx = (band.left + band.right) // 2 // 5 * 5
        s = P.rect(cell, "met1", kdb.Box(cx - um(2.0), core_bot.top, cx + um(2.0), band.bottom))
        straps.append(s)

    # ---------------- source ties (S on the ring net), supply drains, MOS-capacitor D = S
    hand = set()
    ties = []
    for i, b in enumerate(out.blocks):
        if b.kind not in ("n", "p", "pw", "iso"):
            continue
        has_rail = i in rail_of
        for n, pls in b.placed.items():
            f = d.fets[n]
            for k, pl in enumerate(pls):
                if b.kind == "iso":
                    band = pl.boxes(f"{n}.B")[0]
                    ring_net = f.b
                else:
                    band = b.ring.boxes("B")[0]
                    ring_net = b.ring_net
                S = _terms_of(b, pl, n, "S")
                D = _terms_of(b, pl, n, "D")
                G = _terms_of(b, pl, n, "G")
                strap = S[0]
                d_m2 = D[-1]                     # the met2 drain strap
                if f.s == ring_net:
                    ys = (strap.bottom + strap.top) // 2 // 5 * 5
                    yb = (band.bottom + band.top) // 2 // 5 * 5
                    for col in S[1:]:
                        cx = min(max((col.left + col.right) // 2 // 5 * 5, strap.left + 160), strap.right - 160)
                        bar = P.rect(cell, "met2", kdb.Box(cx - TIE_HW, yb - 160, cx + TIE_HW, ys + 160))
                        P.rect(cell, "via", kdb.Box(cx - 75, ys - 75, cx + 75, ys + 75))
                        _band_vias(cell, band, bar, has_rail and b.kind != "iso")
                        ties.append((bar, ring_net))
                        hand.add((n, k, "S"))
                if is_moscap(f):
                    # D strap (met2) down to the S strap: one bar with a via1 on the strap
                    cx = (d_m2.left + d_m2.right) // 2 // 5 * 5
                    ys = (strap.bottom + strap.top) // 2 // 5 * 5
                    bar = P.rect(cell, "met2", kdb.Box(cx - TIE_HW, ys - 160, cx + TIE_HW, d_m2.top))
                    _band_vias(cell, strap, bar, False)
                    ties.append((bar, ring_net))
                    hand.add((n, k, "D"))
                if b.kind == "iso" and f.d == "vdd":
                    # drain (and gate) on vdd: a met2 strap up to the group's n-tap ring top side
                    top_band = b.ring.boxes("VDD")[1]
                    cx = (d_m2.left + d_m2.right) // 2 // 5 * 5
                    hw = min(um(1.0), d_m2.width()) // 2 // 5 * 5
                    bar = P.rect(cell, "met2", kdb.Box(cx - hw, d_m2.bottom, cx + hw, top_band.top))
                    _band_vias(cell, top_band, bar, True)
                    if f.g == "vdd":
                        _band_vias(cell, G[0], bar, False)
                        hand.add((n, k, "G"))
                    ties.append((bar, "vdd"))
                    hand.add((n, k, "D"))
    for bar, net in ties:
        name_shape("met2", bar, net)

    # ---------------- supply pins at the top end of the trunks
    pw = um(PWR_PIN_W)
    o = out.outline
    for trunk, net in ((trunk_l, "vss"), (trunk_r, "vdd")):
        cx = (trunk.left + trunk.right) // 2 // 5 * 5
        out.pins[net] = P.pin(cell, "met3", kdb.Box(cx - pw // 2, o.top - um(1.0), cx + pw // 2, o.top), net)

    # ---------------- the low-impedance nets: landing via stacks up to met3, wide met3/met4 routes
    wide_group = _wide_routes(layout, cell, d, out, o, name_shape)

    def grp(net, default=None):
        return f"wide_{net}" if net in wide_group else default

    # ---------------- router set-up: every met1/met2 shape with its net
    r = Router(cell, o)
    out.router = r
    for net, pads in wide_group.items():
        for bx in pads:
            r.terminal(net, "met2", bx, group=f"wide_{net}")
    for b in out.blocks:
        for n, pls in b.placed.items():
            if b.kind == "mim":
                c = d.caps[n]
                pl = pls[0]
                for t in pl.terms["CTOP"]:
                    name_shape(t.layer, t.box, c.top)
                for t in pl.terms["CBOT"]:
                    name_shape(t.layer, t.box, c.bottom)
                r.terminal(c.top, "met2", pl.box("CTOP", "met2"), f"{n}.top")
                r.terminal(c.bottom, "met2", pl.box("CBOT", "met2"), f"{n}.bot")
                capm = pl.boxes("CBOT", "met3")[1].enlarged(-P.RULES["m3_capm_enc"], -P.RULES["m3_capm_enc"])
                for lay in ("met1", "met2"):
                    r.block_area(lay, capm.enlarged(um(CAP_KEEP), um(CAP_KEEP)))
                continue
            if b.kind == "res":
                rr = d.res[n]
                pl = pls[0]
                for key, net in (("A", rr.a), ("B", rr.b)):
                    name_shape("met1", pl.box(key), net)
                    r.terminal(net, "met1", pl.box(key), f"{n}.{key}",
                               group=grp(net) if (n, key) in out.landed else None)
                continue
            f = d.fets[n]
            for k, pl in enumerate(pls):
                nets = {"D": f.d, "G": f.g, "S": f.s}
                for key, net in nets.items():
                    for t in pl.terms[f"{n}.{key}" if b.kind == "iso" else key]:
                        name_shape(t.layer, t.box, net)
                if (n, k, "G") not in hand:
                    r.terminal(f.g, "met1", _terms_of(b, pl, n, "G")[0], f"{n}.G{k}")
                if (n, k, "D") not in hand:
                    r.terminal(f.d, "met2", _terms_of(b, pl, n, "D")[-1], f"{n}.D{k}",
                               group=grp(f.d) if (n, "D") in out.landed else None)
                if (n, k, "S") not in hand:
                    r.terminal(f.s, "met1", _terms_of(b, pl, n, "S")[0], f"{n}.S{k}")
    for b in out.blocks:
        if b.kind == "iso":
            for bx in b.ring.boxes("VDD"):
                name_shape("met1", bx, "vdd")
                r.terminal("vdd", "met1", bx, group="vdd_rings")
            for n in b.names:
                net = d.fets[n].b
                for bx in b.ring.boxes(f"{n}.B"):
                    name_shape("met1", bx, net)
                    r.terminal(net, "met1", bx, group=grp(net, f"ring_{n}") if ({(n, "B"), (n, "S")} & out.landed)
                               else f"ring_{n}")
            continue
        net = b.ring_net
        group = {"vss": "vss_rings", "vdd": "vdd_rings"}.get(net, f"ring_{b.names[0]}")
        if {(b.names[0], "B"), (b.names[0], "S")} & out.landed:
            group = grp(net)
        for bx in b.ring.boxes("B"):
            name_shape("met1", bx, net)
            r.terminal(net, "met1", bx, group=group)
    for bx in out.rings["core"].boxes("B"):
        name_shape("met1", bx, "vss")
        r.terminal("vss", "met1", bx, group="vss_rings")
    for s in straps:
        name_shape("met1", s, "vss")
        r.terminal("vss", "met1", s, group="vss_rings")
    r.add_drawn(cell, named)
    # signal pins on the left / right edges, ordered by the height of what they feed
    pins = [p for p in d.active().pins if p not in ("vdd", "vss") and p not in wide_group]
    out.pins.update(edge_pins(cell, r, o, pins, set(PINS_RIGHT), um(PIN), um(3.0)))
    # names for the internal nets (text only, 68/5 or 69/5): the extraction names them, so the
    # post-layout netlist can be read by net and the R+C extraction can leave out bias lines
    for net, (layer, box) in _internal_labels(d, out).items():
        cx, cy = (box.left + box.right) // 2 // 5 * 5, (box.bottom + box.top) // 2 // 5 * 5
        cell.shapes(layout.layer(P.PIN_LAYERS[layer], 5)).insert(kdb.Text(net, kdb.Trans(cx, cy)))
    if route:
        r.route(ROUTE_ORDER)
        r.draw(cell)
    for key in leave_out_rings:
        if key not in out.rings and key not in d.caps:
            raise ValueError(f"no guard ring {key!r}")
        if key in out.rings:
            out.rings.pop(key).inst.delete()
        else:
            blk = next(b for b in out.blocks if b.kind == "mim" and b.names[0] == key)
            blk.ring.inst.delete()
    out.bbox = cell.bbox()
    out.seconds = time.monotonic() - t0
    return out


# the nets that carry the core's AC current at low impedance, with the terminals their wide
# met3/met4 route joins ("pin": the cell pin, on met4 at the nearest cell edge; "D": every part's
# met2 drain strap; "S": the met1 source strap (of a device whose source is its body, tied to its
# ring: the current enters at the fingers, not through the ring); "B": a body ring; "A"/"B" of a
# resistor); everything else on these nets (MiM plates, gates, trim devices) joins them through the
# signal router
WIDE_NETS = {
    "in": [("pin", ""), ("M4", "D")],
    "e": [("M4", "S"), ("M7", "D"), ("MPIB", "D")],
    "v1": [("pin", ""), ("M2", "S"), ("M1", "D")],
    "v2": [("pin", ""), ("M2", "D"), ("MP2", "D"), ("M3", "S")],
    "v3": [("M5", "S"), ("M9", "D")],
    "v4": [("M9", "S"), ("M6", "D")],
    "c2s": [("pin", ""), ("RS2", "A")],
}
WIDE_ORDER = ["in", "e", "v4", "v3", "v1", "v2", "c2s"]
WIDE_PIN = 2.0               # um, the met4 pin square of a wide net
LAND_H = 0.7                 # um, height of the met2 landing pad over a drain strap


def _band_landing(cell, band: kdb.Box) -> dict:
    """met1 ring band -> met3: a met2 pad over the band, via1 only where the band has none yet (the
    source ties' via1 already join it to met2 there: new cuts would sit on or next to theirs), a via2
    row and the met3 pad.  {"met2": pad, "met3": pad}."""
    R = P.RULES
    ly = cell.layout()
    pad = P.rect(cell, "met2", band)
    old = kdb.Region(cell.begin_shapes_rec_overlapping(P.layer_index(ly, "via"), band))
    if old.is_empty():
        if not P.cut_array(cell, "via", _enc(band, R["m1_via_enc"], R["m1_via_enc1"]), R["via"], R["via_space"]):
            raise RuntimeError(f"no via1 fits on the band {band}")
    if not P.cut_array(cell, "via2", _enc(band, R["m2_via2_enc"], R["m2_via2_enc1"]), R["via2"], R["via2_space"]):
        raise RuntimeError(f"no via2 fits on the band {band}")
    m3 = P.rect(cell, "met3", _grow_m3(band))
    return {"met2": pad, "met3": m3}


def _grow_m3(b: kdb.Box) -> kdb.Box:
    """The band grown to met3's minimum width (0.3) and its via2 enclosure (0.065 over a 0.2 cut)."""
    need = P.RULES["via2"] + 2 * P.RULES["m3_via2_enc"]
    if b.height() < need:
        g = -(-(need - b.height()) // 10) * 5
        b = kdb.Box(b.left, b.bottom - g, b.right, b.top + g)
    return b


def _free(cell, layer: str, box: kdb.Box, own: kdb.Box | None = None) -> bool:
    """No shape on `layer` (other than `own`) overlaps `box`."""
    reg = kdb.Region(cell.begin_shapes_rec_overlapping(P.layer_index(cell.layout(), layer), box))
    if own is not None:
        reg -= kdb.Region(own)
    return (reg & kdb.Region(box)).is_empty()


def _wide_routes(layout, cell, d: Design, out: Built, o: kdb.Box, name_shape) -> dict:
    """Landing stacks (met1/met2 -> met3) on WIDE_NETS' terminals, met4 pins, and the wide router.
    Returns {net: [met2 pads of its landings]} (the signal router's terminals of the net)."""
    from layout.wide_router import WideRouter
    um = P.um
    wr = WideRouter(o)
    out.wide = wr
    pads: dict = {}
    blk = {n: b for b in out.blocks for n in b.names}
    for net, items in WIDE_NETS.items():
        for dev, key in items:
            if dev == "pin":
                continue
            b = blk[dev]
            if b.kind == "res":
                m1 = out.res[dev][0].box(key)
                st = P.via_stack(cell, m1, "met1", "met3")
                pads.setdefault(net, []).append(st["met2"])
                name_shape("met2", st["met2"], net)
                wr.terminal(net, "met3", st["met3"], f"{dev}.{key}")
                out.landed.add((dev, key))
                continue
            for k, pl in enumerate(b.placed[dev]):
                if key == "D":
                    strap = _terms_of(b, pl, dev, "D")[-1]
                    cy = (strap.bottom + strap.top) // 2 // 5 * 5
                    hh = um(LAND_H) // 2 // 5 * 5
                    pad = P.rect(cell, "met2", kdb.Box(strap.left, cy - hh, strap.right, cy + hh))
                    st = P.via_stack(cell, pad, "met2", "met3")
                elif key == "S":   # the source strap (met1, below the diffusion; its ties' via1 on it)
                    strap = _terms_of(b, pl, dev, "S")[0]
                    st = _band_landing(cell, strap)
                    pad = st["met2"]
                else:   # "B": a side of the member's / block's body ring that no met3 lies over
                    sides = pl.boxes(f"{dev}.B") if b.kind == "iso" else b.ring.boxes("B")
                    for band in (sides[0], sides[1], sides[2], sides[3]):
                        if band.width() < band.height():
                            band = kdb.Box(band.left, band.bottom + um(0.5), band.right, band.top - um(0.5))
                        else:
                            band = kdb.Box(band.left + um(0.5), band.bottom, band.right - um(0.5), band.top)
                        if _free(cell, "met3", band.enlarged(um(0.4), um(0.4))):
                            break
                    else:
                        raise RuntimeError(f"{dev}: every side of its ring lies under met3")
                    st = _band_landing(cell, band)
                    pad = st["met2"]
                if key == "D" and not _free(cell, "met3", st["met3"].enlarged(um(0.3), um(0.3)), st["met3"]):
                    raise RuntimeError(f"{dev}: its drain landing would touch other met3")
                pads.setdefault(net, []).append(pad)
                name_shape("met2", pad, net)
                wr.terminal(net, "met3", st["met3"], f"{dev}.{key}{k}")
            out.landed.add((dev, key))
    # pins: met4 squares on the left / right edge (PINS_RIGHT), at the mean height of the net's landings
    pw = um(WIDE_PIN)
    for net, items in WIDE_NETS.items():
        if ("pin", "") not in items:
            continue
        ys = [t.box.center().y for t in wr.terms[net]]
        y = int(sum(ys) / len(ys)) // 500 * 500
        right = (net in PINS_RIGHT)
        x0 = o.right - pw if right else o.left
        box = kdb.Box(x0, y - pw // 2, x0 + pw, y + pw // 2)
        P.rect(cell, "met4", box)
        out.pins[net] = P.pin(cell, "met4", box, net)
        wr.terminal(net, "met4", box, f"pin.{net}")
    # obstacles: every met3 / met4 shape already drawn (rails, trunks, landings of other nets), and
    # the MiM blocks whole (capm keeps unrelated met3 1.34 um away; the plates are met3 / met4)
    for lay in ("met3", "met4"):
        it = cell.begin_shapes_rec(P.layer_index(layout, lay))
        while not it.at_end():
            wr.obstacle(lay, it.shape().bbox().transformed(it.trans()), None)
            it.next()
    for b in out.blocks:
        if b.kind == "mim":
            for lay in ("met3", "met4"):
                wr.obstacle(lay, b.outer, None)
    # the landings' own met3 were added as obstacles of no net above: drop those duplicates
    own = {(t.layer, t.box.left, t.box.bottom, t.box.right, t.box.top): t.net for ts in wr.terms.values() for t in ts}
    wr.shapes = [(l, bx, own.get((l, bx.left, bx.bottom, bx.right, bx.top), n)) for l, bx, n in wr.shapes]
    wr.route(WIDE_ORDER)
    wr.draw(cell)
    return pads


def _internal_labels(d: Design, out: Built) -> dict:
    """{net: (layer, box)}: a terminal shape of every net that is neither a pin nor a p-well body
    (those are named by their pins / ring labels)."""
    named = set(d.active().pins) | {w["net"] for w in out.wells}
    found = {}
    for n, pl in out.caps.items():
        c = d.caps[n]
        found.setdefault(c.bottom, ("met2", pl.box("CBOT", "met2")))
        found.setdefault(c.top, ("met2", pl.box("CTOP", "met2")))
    for n, pls in out.fets.items():
        f = d.fets[n]
        if len(pls) == 1 and hasattr(pls[0], "terms") and f"{n}.G" in pls[0].terms:
            continue
        found.setdefault(f.g, ("met1", pls[0].box("G")))
    for n, pls in out.res.items():
        rr = d.res[n]
        found.setdefault(rr.a, ("met1", pls[0].box("A")))
        found.setdefault(rr.b, ("met1", pls[0].box("B")))
    return {k: v for k, v in found.items() if k not in named}


def build(out_dir: Path | None = None, yaml_path: Path = YAML, overrides: dict | None = None,
          rules: dict | None = None, top: str = TOP, route: bool = True,
          leave_out_rings: tuple = ()) -> tuple[Path, str, Built]:
    """GDS + layout.json (gyrator_core_v1.write_cell): the outline, the isolated p-wells' drawn area
    / perimeter (the post-layout benches add the kit's diode_pw2dn junction of each,
    pgflow/postlayout.py) and the nets the R+C extraction leaves out (RC_IGNORE)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    b = draw(layout, load(yaml_path, overrides), top=top, rules=rules, route=route,
             leave_out_rings=leave_out_rings)
    gds = write_cell(layout, b, top, out_dir,
                     f"layout/{Path(__file__).name} placement: the outer guard ring + psdm, + EDGE ({EDGE} um) "
                     "left, right and top (pins)",
                     extra={"wells": b.wells, "rc_ignore": list(RC_IGNORE)})
    return gds, top, b


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--yaml", default=str(YAML))
    ap.add_argument("--out", default=None)
    ap.add_argument("--no-route", action="store_true")
    a = ap.parse_args(argv)
    gds, top, b = build(Path(a.out) if a.out else None, Path(a.yaml), route=not a.no_route)
    o = b.outline
    w, h = o.width() / 1000, o.height() / 1000
    print(f"wrote {gds} (top {top}): outline {w:.2f} x {h:.2f} um = {w * h * 1e-6:.5f} mm2; {b.seconds:.1f} s")
    if b.router and b.router.results:
        for n, v in sorted(b.router.report().items()):
            print(f"  route {n:6s} {v['length_um']:8.1f} um  {v['vias']:3d} vias")
    return 0


if __name__ == "__main__":
    sys.exit(main())
