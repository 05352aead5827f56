"""prairie-gyrator layout primitives (klayout.db), drawn by the project itself.

HOW TERMINALS ARE RETURNED (read this before using a primitive)
----------------------------------------------------------------
Every device generator returns a ``Device``:

    dev = nfet(layout, w_finger=2.0, l=0.15, nf=2)
    dev.cell                      # the klayout.db.Cell holding the device
    dev.terms                     # {"D": [Term], "S": [Term], "G": [Term]}
    dev.terms["G"][0]             # Term(layer="met1", box=klayout.db.Box) -- box in DBU (1 nm)
    dev.box("D")                  # the PRIMARY shape of D (first Term), a klayout.db.Box
    dev.box("D", "met2")          # the first D shape on met2 (KeyError if the device has none)

Coordinates are in database units (layout.dbu = 0.001 um, so 1 DBU = 1 nm) and
relative to the device cell's origin.  Placing a device returns a ``Placed`` with the
same interface but with every box transformed into the parent cell:

    p = dev.place(top, x=10.0, y=5.0)              # microns; optional rot=0/90/180/270, mirror=True
    p.box("G")                                     # met1 box of the gate strap, in top's coordinates

Terminal names and layers:
  nfet / pfet : "G" met1 gate strap (above the diffusion), "S" met1 source strap (below the
                diffusion) followed by the per-finger met1 source columns, "D" met1 drain columns
                (the first one is primary) and, when the device has more than one drain column
                (or d_strap=True), a met2 drain strap ("D", layer "met2") over the diffusion.
                The body is NOT part of the device: it comes from a tap ring (ptap_ring/ntap_ring).
  mim_cap     : "CTOP" [met4 top plate + tab (primary), met4 tab only (right of the met3
                plate: a clean landing spot)] ; "CBOT" [met3 bottom-plate tab (primary, left
                of capm), met2 pad under that tab (via2 array to the tab), met3 whole plate].
  ptap_ring / ntap_ring : "B" four met1 boxes (bottom, top, left, right) forming the closed ring.
  nfet_lvt / pfet_lvt (or nfet/pfet with lvt=True): as nfet/pfet, plus LVTN 125/44 over the
                diffusion + 0.18; Magic extracts sky130_fd_pr__{n,p}fet_01v8_lvt (pfet: l >= 0.35).
  res_xhigh_po_0p35 : "A", "B" [met1 bar over the contact slot (primary), li] at the two ends of a
                serpentine; Magic extracts ONE sky130_fd_pr__res_xhigh_po_0p35 with l = the l asked
                for (xpo_length() is the measured rule); the body is the substrate.
  mim_cap(top_m2=True) : "CTOP" gets a third term, the met2 pad of a met4 -> met2 stack in the tab.

Helpers for a core generator: ``rect``, ``wire`` (Manhattan path), ``via_stack`` (li..met4),
``pin`` (xx/16 rectangle with text on xx/16 and xx/5), ``um``/``to_um`` unit conversion.

All geometry is snapped to the 5 nm manufacturing grid.  Rule values (nm) are in ``RULES``;
every generator takes ``rules={...}`` overrides, which only the planted-fault test cases use.

Placement notes (measured with both decks):
  * DRC a device only together with its ring: Magic's drc(full) flags LU.2 (n-diff farther
    than 15 um from a p-tap contact) on an nfet cell checked alone.
  * Keep unrelated met3 >= 1.34 um from capm (Magic capm.11) and via2 off capm (capm.8).
  * The pfet's gate contact sits 0.235 um above the diffusion (Magic licon.9 + psdm.5a), the
    nfet's 0.19 (licon.14): neither rule is in the KLayout deck.
  * A ring's keep-out box should clear every device layer, implants included; devices'
    bbox() includes nsdm/psdm/nwell, so ``ptap_ring(ly, placed.bbox().enlarged(300, 300))``
    is a safe default.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Iterable

import klayout.db as kdb

GRID = 5  # nm, manufacturing grid

# GDS layer/datatype of drawing layers (sky130, see shared notes)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
    "lvtn": (125, 44),        # low-Vt implant (nfet_01v8_lvt / pfet_01v8_lvt)
    "urpm": (79, 20),         # 2 kohm/sq poly implant (res_xhigh_po)
    "polyres": (66, 13),      # poly resistor id (the resistor body, terminals excluded)
}
# pin (xx/16) and label (xx/5) purposes exist for these conducting layers
PIN_LAYERS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

# Design rule values in nm.  Names follow the sky130 rule they come from.
RULES = {
    # FEOL
    "diff_w": 150,            # difftap.1
    "difftap_space": 270,     # difftap.3
    "poly_w": 150,            # poly.1a
    "poly_space": 210,        # poly.2
    "poly_diff_space": 75,    # poly.4
    "diff_ext": 250,          # poly.7 diffusion extension beyond the gate
    "poly_endcap": 130,       # poly.8 poly extension beyond the diffusion
    "licon": 170,             # licon.1 cut size
    "licon_space": 170,       # licon.2
    "licon_gate": 55,         # licon.11 diffusion licon to gate
    "diff_licon_enc": 60,     # licon.5a (0.04) / licon.5c (0.06): we use 0.06 on all sides
    "tap_licon_enc": 120,     # licon.7 tap enclosure of licon in one direction
    "poly_licon_enc": 50,     # licon.8
    "poly_licon_enc1": 80,    # licon.8a (one direction)
    "polylicon_diff": 190,    # licon.14 poly licon to diffusion
    "polylicon_pdiff": 235,   # licon.9 + psdm.5a poly licon to P-diffusion (Magic)
    "npc_enc": 100,           # NPC = poly licon + 0.10 (project rule; no deck checks it)
    "sdm_enc": 125,           # nsdm/psdm enclosure of diff/tap (project rule; no deck checks it)
    "sdm_w": 380,             # nsdm.2/psdm.2
    "nwell_enc": 180,         # nwell enclosure of pdiff / n-tap
    "nwell_w": 840,           # nwell.1
    # li / mcon / met1
    "li_w": 170, "li_space": 170, "li_licon_enc1": 80, "li_area": 56100,
    "mcon": 170, "mcon_space": 190, "m1_mcon_enc": 30, "m1_mcon_enc1": 60,
    "m1_w": 140, "m1_space": 140, "m1_area": 83000,
    # via / met2
    "via": 150, "via_space": 170, "m1_via_enc": 55, "m1_via_enc1": 85,
    "m2_via_enc": 55, "m2_via_enc1": 85, "m2_w": 140, "m2_space": 140, "m2_area": 67600,
    # via2 / met3
    "via2": 200, "via2_space": 200, "m2_via2_enc": 40, "m2_via2_enc1": 85, "m3_via2_enc": 65,
    "m3_w": 300, "m3_space": 300, "m3_area": 240000,
    # via3 / met4
    "via3": 200, "via3_space": 200, "m3_via3_enc": 60, "m3_via3_enc1": 90, "m4_via3_enc": 65,
    "m4_w": 300, "m4_space": 300, "m4_area": 240000,
    # MiM (capm)
    "capm_w": 1000, "capm_space": 840, "m3_capm_enc": 140, "capm_via3_enc": 140,
    "capm_via2_space": 140,    # capm.8 as Magic sees it (0.10 + via2.4 0.04)
    "capm_m3_space": 1340,     # capm.11 (Magic) capm to unrelated met3
    # low-Vt implant
    "lvtn_enc": 180,           # LVTN around the diffusion (Magic writes gate + 0.18; lvtn.4b)
    "lvtn_w": 380,             # lvtn.1a / lvtn.2 (width, spacing)
    "lvt_pfet_l": 350,         # pfet_01v8_lvt model bins start at L = 0.35
    # res_xhigh_po_0p35 (Magic uhrpoly / xpc; KLayout urpm.*)
    "xpo_w": 350,              # the 0p35 device width
    "xpo_space": 210,          # poly.2 between resistor segments (Magic: xhrpoly/uhrpoly/xpc 0.21)
    "xpo_term": 2080,          # poly terminal beyond POLYRES: xpc = term + 0.08 >= 2.16 (Magic extend)
    "xpo_licon_w": 190,        # licon.1b poly-resistor contact slot 0.19 x 2.0
    "xpo_licon_l": 2000,       # licon.1c
    "xpo_licon_enc": 80,       # slot border inside xpc (Magic's own output)
    "xpo_npc_enc": 95,         # NPC = resistor + 0.095 (Magic's own output)
    "xpo_psdm_enc": 110,       # PSDM = resistor + 0.11 (Magic's own output)
    "urpm_enc": 200,           # URPM = resistor + 0.2 (Magic's own output)
    "urpm_w": 1270,            # urpm.1a
}

# ordered routing stack: (layer, cut above it)
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
# cut: (size, space, [enclosure rules, all sides], [enclosure rules, in one direction])
# The "two adjacent edges" rules (m1.5, via.5a, m2.5, via2.5, via3.5) are met by giving the
# larger enclosure on two opposite sides (the long direction of the landing box).
CUTS = {
    "mcon": ("mcon", "mcon_space", ["m1_mcon_enc"], ["m1_mcon_enc1"]),
    "via": ("via", "via_space", ["m1_via_enc", "m2_via_enc"], ["m1_via_enc1", "m2_via_enc1"]),
    "via2": ("via2", "via2_space", ["m2_via2_enc", "m3_via2_enc"], ["m2_via2_enc1", "m3_via2_enc"]),
    "via3": ("via3", "via3_space", ["m3_via3_enc", "m4_via3_enc"], ["m3_via3_enc1", "m4_via3_enc"]),
}
MIN_W = {"li": "li_w", "met1": "m1_w", "met2": "m2_w", "met3": "m3_w", "met4": "m4_w"}
MIN_AREA = {"li": "li_area", "met1": "m1_area", "met2": "m2_area", "met3": "m3_area", "met4": "m4_area"}


# ----------------------------------------------------------------------------- units
def um(x: float) -> int:
    """Microns -> DBU (nm), snapped to the 5 nm grid (nearest)."""
    return int(round(x * 1000.0 / GRID)) * GRID


def to_um(x: int) -> float:
    return x / 1000.0


def snap_down(v: float) -> int:
    return int(math.floor(v / GRID)) * GRID


def snap_up(v: float) -> int:
    return int(math.ceil(v / GRID)) * GRID


def _rules(over: dict | None) -> dict:
    r = dict(RULES)
    if over:
        unknown = set(over) - set(RULES)
        if unknown:
            raise KeyError(f"unknown rule override(s): {sorted(unknown)}")
        r.update(over)
    return r


def as_box(b) -> kdb.Box:
    """kdb.Box (DBU) as is; kdb.DBox or a 4-tuple (x0, y0, x1, y1) in microns -> kdb.Box."""
    if isinstance(b, kdb.Box):
        return kdb.Box(b)
    if isinstance(b, kdb.DBox):
        return kdb.Box(um(b.left), um(b.bottom), um(b.right), um(b.top))
    x0, y0, x1, y1 = b
    return kdb.Box(um(x0), um(y0), um(x1), um(y1))


# ----------------------------------------------------------------------------- data types
@dataclass
class Term:
    layer: str
    box: kdb.Box


@dataclass
class _TermsMixin:
    terms: dict = field(default_factory=dict)

    def box(self, name: str, layer: str | None = None) -> kdb.Box:
        """Primary (first) box of terminal `name`, or its first box on `layer`."""
        for t in self.terms[name]:
            if layer is None or t.layer == layer:
                return kdb.Box(t.box)
        raise KeyError(f"terminal {name} has no shape on {layer}")

    def boxes(self, name: str, layer: str | None = None) -> list[kdb.Box]:
        return [kdb.Box(t.box) for t in self.terms[name] if layer is None or t.layer == layer]


@dataclass
class Placed(_TermsMixin):
    inst: kdb.Instance | None = None
    trans: kdb.Trans | None = None
    device: "Device | None" = None

    def bbox(self) -> kdb.Box:
        return self.device.cell.bbox().transformed(self.trans)


@dataclass
class Device(_TermsMixin):
    cell: kdb.Cell | None = None
    params: dict = field(default_factory=dict)

    def bbox(self) -> kdb.Box:
        return self.cell.bbox()

    def place(self, parent: kdb.Cell, x: float = 0.0, y: float = 0.0, rot: int = 0,
              mirror: bool = False, dbu: bool = False) -> Placed:
        """Instance the device in `parent` at (x, y) (microns unless dbu=True).

        rot in {0, 90, 180, 270}; mirror=True mirrors about the x axis before rotating.
        Returns a Placed whose terminal boxes are in parent coordinates.
        """
        if rot not in (0, 90, 180, 270):
            raise ValueError("rot must be 0, 90, 180 or 270")
        dx, dy = (int(x), int(y)) if dbu else (um(x), um(y))
        t = kdb.Trans(rot // 90, mirror, dx, dy)
        inst = parent.insert(kdb.CellInstArray(self.cell.cell_index(), t))
        terms = {n: [Term(tt.layer, tt.box.transformed(t)) for tt in ts] for n, ts in self.terms.items()}
        return Placed(terms=terms, inst=inst, trans=t, device=self)


# ----------------------------------------------------------------------------- drawing helpers
def layer_index(layout: kdb.Layout, name: str) -> int:
    l, d = LAYERS[name]
    return layout.layer(l, d)


def rect(cell: kdb.Cell, layer: str, box) -> kdb.Box:
    """Draw one rectangle on a drawing layer; `box` as for as_box()."""
    b = as_box(box)
    if b.empty() or b.width() <= 0 or b.height() <= 0:
        raise ValueError(f"empty box on {layer}: {b}")
    cell.shapes(layer_index(cell.layout(), layer)).insert(b)
    return b


def new_cell(layout: kdb.Layout, name: str) -> kdb.Cell:
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if layout.has_cell(name):
        name = layout.unique_cell_name(name)
    return layout.create_cell(name)


def _fmt(v: float) -> str:
    return ("%g" % v).replace(".", "p").replace("-", "m")


def cut_positions(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower coordinates of as many cuts as fit in [lo, hi], centred, on grid."""
    avail = hi - lo
    if avail < size:
        return []
    n = (avail + space) // (size + space)
    used = n * size + (n - 1) * space
    start = lo + snap_down((avail - used) / 2)
    return [start + i * (size + space) for i in range(n)]


def cut_array(cell: kdb.Cell, cut: str, region: kdb.Box, size: int, space: int) -> list[kdb.Box]:
    """Fill `region` (DBU) with square cuts of `size` at `space`; returns the cut boxes."""
    out = []
    for x in cut_positions(region.left, region.right, size, space):
        for y in cut_positions(region.bottom, region.top, size, space):
            out.append(rect(cell, cut, kdb.Box(x, y, x + size, y + size)))
    return out


def _grow_to_min(box: kdb.Box, min_w: int, min_area: int) -> kdb.Box:
    """Grow a box symmetrically (on grid) until it meets a min width and a min area."""
    b = kdb.Box(box)
    if b.width() < min_w:
        d = snap_up((min_w - b.width()) / 2)
        b = kdb.Box(b.left - d, b.bottom, b.right + d, b.top)
    if b.height() < min_w:
        d = snap_up((min_w - b.height()) / 2)
        b = kdb.Box(b.left, b.bottom - d, b.right, b.top + d)
    while b.width() * b.height() < min_area:
        if b.width() <= b.height():
            b = kdb.Box(b.left - GRID, b.bottom, b.right + GRID, b.top)
        else:
            b = kdb.Box(b.left, b.bottom - GRID, b.right, b.top + GRID)
    return b


def via_stack(cell: kdb.Cell, box, bottom: str, top: str, rules: dict | None = None) -> dict:
    """Stack of cut arrays from `bottom` to `top` (any two of li, met1, met2, met3, met4).

    `box` (DBU kdb.Box, or microns) is the landing area.  Each metal pad is `box`, grown
    where needed to hold at least one cut with the enclosure of both neighbouring layers
    (the larger one-direction enclosure along the box's long side) and to the layer's min
    width/area.  A pad can thus be larger than `box`: a 0.26 um high met1 bar takes a via1
    without growing, a 0.23 um one grows to 0.26.
    Returns {layer: pad_box} for every metal drawn (bottom and top included).
    """
    r = _rules(rules)
    i0, i1 = STACK.index(bottom), STACK.index(top)
    if i0 >= i1:
        raise ValueError(f"via_stack needs bottom below top: {bottom} -> {top}")
    b = as_box(box)
    pads: dict[str, kdb.Box] = {}
    for i in range(i0, i1):
        lo, hi = STACK[i], STACK[i + 1]
        cut = CUT_ABOVE[lo]
        size_k, space_k, enc_k, enc1_k = CUTS[cut]
        size, space = r[size_k], r[space_k]
        enc = max(r[k] for k in enc_k)
        enc1 = max(r[k] for k in enc1_k)
        ex, ey = (enc1, enc) if b.width() >= b.height() else (enc, enc1)
        cut_box = _grow_to_min(b, 0, 0)
        if cut_box.width() < size + 2 * ex:
            d = snap_up((size + 2 * ex - cut_box.width()) / 2)
            cut_box = kdb.Box(cut_box.left - d, cut_box.bottom, cut_box.right + d, cut_box.top)
        if cut_box.height() < size + 2 * ey:
            d = snap_up((size + 2 * ey - cut_box.height()) / 2)
            cut_box = kdb.Box(cut_box.left, cut_box.bottom - d, cut_box.right, cut_box.top + d)
        cut_region = cut_box.enlarged(-ex, -ey)
        cuts = cut_array(cell, cut, cut_region, size, space)
        if not cuts:
            raise RuntimeError(f"no {cut} fits in {cut_box}")
        for lay in (lo, hi):
            pad = _grow_to_min(cut_box, r[MIN_W[lay]], r[MIN_AREA[lay]])
            pads[lay] = pads[lay] + pad if lay in pads else pad
    for lay, pad in pads.items():
        rect(cell, lay, pad)
    return pads


def wire(cell: kdb.Cell, layer: str, points: Iterable, width: float, dbu: bool = False) -> list[kdb.Box]:
    """Manhattan wire through `points` ((x, y) microns, or DBU if dbu=True) of `width`.

    Each segment is drawn as a rectangle extended by width/2 at both ends so corners are
    filled.  Diagonal segments are refused.
    """
    pts = [(int(x), int(y)) if dbu else (um(x), um(y)) for x, y in points]
    w = int(width) if dbu else um(width)
    h = snap_up(w / 2)
    out = []
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"diagonal segment {x0},{y0} -> {x1},{y1}")
        b = kdb.Box(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)
        out.append(rect(cell, layer, b))
    return out


def pin(cell: kdb.Cell, layer: str, box, text: str) -> kdb.Box:
    """Pin: rectangle on xx/16 with the text on xx/16 (Magic port) and on xx/5 (label).

    `layer` is a conducting layer name (li, met1..met5); the drawing shape must already be
    there (a pin does not draw metal).
    """
    b = as_box(box)
    ln = PIN_LAYERS[layer]
    ly = cell.layout()
    cell.shapes(ly.layer(ln, 16)).insert(b)
    # text at the centre, on the 5 nm grid (an off-grid text makes Magic rescale its units)
    cx, cy = snap_down((b.left + b.right) / 2), snap_down((b.bottom + b.top) / 2)
    for dt in (16, 5):
        cell.shapes(ly.layer(ln, dt)).insert(kdb.Text(text, kdb.Trans(cx, cy)))
    return b


# ----------------------------------------------------------------------------- MOSFETs
def _mos(layout: kdb.Layout, w_finger: float, l: float, nf: int, kind: str, name: str | None,
         d_strap: bool | None, rules: dict | None, lvt: bool = False) -> Device:
    r = _rules(rules)
    W, L = um(w_finger), um(l)
    if nf < 1:
        raise ValueError("nf >= 1")
    if L < r["poly_w"]:
        raise ValueError(f"l={l} below poly.1a")
    if lvt and kind == "p" and L < r["lvt_pfet_l"]:
        raise ValueError(f"pfet_01v8_lvt needs l >= {r['lvt_pfet_l'] / 1000} um (l={l})")
    min_w = 2 * r["diff_licon_enc"] + r["licon"]
    if W < max(min_w, 420):
        raise ValueError(f"w_finger={w_finger} below {max(min_w, 420) / 1000} um")
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    if lvt:
        model += "_lvt"
    cell = new_cell(layout, name or f"{kind}fet{'_lvt' if lvt else ''}_W{_fmt(w_finger)}_L{_fmt(l)}_nf{nf}")

    lc, lg = r["licon"], r["licon_gate"]
    sd_w = 2 * lg + lc                                          # contacted S/D region between gates
    end = max(r["diff_ext"], lg + lc + r["diff_licon_enc"])     # outer S/D regions
    end = snap_up(end)
    total = 2 * end + nf * L + (nf - 1) * sd_w
    diff = rect(cell, "diff", kdb.Box(0, 0, total, W))
    gates_x = [end + i * (L + sd_w) for i in range(nf)]

    # S/D column centres: col 0 and col nf are the outer ones, the others between gates
    cols = []
    for k in range(nf + 1):
        if k == 0:
            x0 = gates_x[0] - lg - lc
        else:
            x0 = gates_x[k - 1] + L + lg
        cols.append(x0)  # licon left edge

    # licon / li / mcon / met1 per column
    e = r["diff_licon_enc"]
    licon_ys = cut_positions(e, W - e, lc, r["licon_space"])
    m1_half = max(snap_up((r["mcon"] + 2 * r["m1_mcon_enc"]) / 2), snap_up((r["via"] + 2 * r["m1_via_enc"]) / 2))
    col_li, col_m1 = [], []
    for x0 in cols:
        for y in licon_ys:
            rect(cell, "licon", kdb.Box(x0, y, x0 + lc, y + lc))
        li_y0 = licon_ys[0] - r["li_licon_enc1"]
        li_y1 = licon_ys[-1] + lc + r["li_licon_enc1"]
        if (li_y1 - li_y0) * lc < r["li_area"] + 1000:
            grow = snap_up(((r["li_area"] + 1000) / lc - (li_y1 - li_y0)) / 2)
            li_y0, li_y1 = li_y0 - grow, li_y1 + grow
        li = rect(cell, "li", kdb.Box(x0, li_y0, x0 + lc, li_y1))
        col_li.append(li)
        mys = cut_positions(li_y0, li_y1, r["mcon"], r["mcon_space"])
        for y in mys:
            rect(cell, "mcon", kdb.Box(x0, y, x0 + r["mcon"], y + r["mcon"]))
        cx = x0 + lc // 2
        m1 = kdb.Box(cx - m1_half, mys[0] - r["m1_mcon_enc1"], cx + m1_half, mys[-1] + r["mcon"] + r["m1_mcon_enc1"])
        col_m1.append(m1)

    s_cols = [i for i in range(nf + 1) if i % 2 == 0]
    d_cols = [i for i in range(nf + 1) if i % 2 == 1]
    if d_strap is None:
        d_strap = len(d_cols) > 1
    if d_strap:  # drain columns must hold a via1 with 0.085 enclosure at both ends
        need = r["via"] + 2 * r["m1_via_enc1"]
        for i in d_cols:
            b = col_m1[i]
            if b.height() < need:
                g = snap_up((need - b.height()) / 2)
                col_m1[i] = kdb.Box(b.left, b.bottom - g, b.right, b.top + g)

    # gate poly, gate contact row on a poly bar above the diffusion
    li_top = max(b.top for b in col_li)
    m1_top = max(b.top for b in col_m1)
    # G bar 0.26 high: takes a via1 (0.055 across, 0.085 along the bar) without growing
    g_m1_half = max(snap_up(r["mcon"] / 2) + r["m1_mcon_enc"], snap_up(r["via"] / 2) + r["m1_via_enc"])
    y_lc = snap_up(max(li_top + r["li_space"],                            # G li bar above S/D li
                       m1_top + r["m1_space"] + g_m1_half - r["mcon"] // 2,  # G met1 above S/D met1
                       W + r["polylicon_diff" if kind == "n" else "polylicon_pdiff"],  # licon.14/.9
                       W + r["poly_endcap"] + r["poly_licon_enc"]))
    half_bar = snap_up(lc / 2) + r["poly_licon_enc1"]   # bar holds one licon even for nf=1
    pbar = kdb.Box(min(gates_x[0], snap_down(gates_x[0] + L / 2 - half_bar)), y_lc - r["poly_licon_enc"],
                   max(gates_x[-1] + L, snap_up(gates_x[-1] + L / 2 + half_bar)), y_lc + lc + r["poly_licon_enc"])
    rect(cell, "poly", pbar)
    for g in gates_x:
        rect(cell, "poly", kdb.Box(g, -r["poly_endcap"], g + L, pbar.bottom + 1 * GRID))
    plx = cut_positions(pbar.left + r["poly_licon_enc1"], pbar.right - r["poly_licon_enc1"], lc, r["licon_space"])
    for x in plx:
        rect(cell, "licon", kdb.Box(x, y_lc, x + lc, y_lc + lc))
    npc = kdb.Box(plx[0], y_lc, plx[-1] + lc, y_lc + lc).enlarged(r["npc_enc"], r["npc_enc"])
    rect(cell, "npc", npc)
    gli = rect(cell, "li", kdb.Box(plx[0] - r["li_licon_enc1"], y_lc, plx[-1] + lc + r["li_licon_enc1"], y_lc + lc))
    gmx = cut_positions(gli.left, gli.right, r["mcon"], r["mcon_space"])
    for x in gmx:
        rect(cell, "mcon", kdb.Box(x, y_lc, x + r["mcon"], y_lc + r["mcon"]))
    gcy = y_lc + lc // 2
    g_m1 = kdb.Box(min(0, gmx[0] - r["m1_mcon_enc1"]), gcy - g_m1_half,
                   max(total, gmx[-1] + r["mcon"] + r["m1_mcon_enc1"]), gcy + g_m1_half)
    rect(cell, "met1", g_m1)

    # source strap below the diffusion; source columns run down into it
    d_bottom = min(col_m1[i].bottom for i in d_cols)
    s_top = d_bottom - r["m1_space"]
    s_bar = kdb.Box(0, s_top - 2 * r["m1_mcon_enc1"] - r["mcon"], total, s_top)
    s_bar = kdb.Box(min(s_bar.left, col_m1[0].left), s_bar.bottom, max(s_bar.right, col_m1[-1].right), s_bar.top)
    rect(cell, "met1", s_bar)
    s_terms = [Term("met1", s_bar)]
    for i in s_cols:
        b = col_m1[i]
        b = kdb.Box(b.left, s_bar.bottom, b.right, b.top)
        rect(cell, "met1", b)
        s_terms.append(Term("met1", b))
    d_terms = []
    for i in d_cols:
        rect(cell, "met1", col_m1[i])
        d_terms.append(Term("met1", col_m1[i]))
    if d_strap:
        # via1 in the middle of every drain column, met2 strap across the device
        y_mid = snap_down((min(col_m1[i].bottom for i in d_cols) + max(col_m1[i].top for i in d_cols)) / 2)
        vy = y_mid - r["via"] // 2
        for i in d_cols:
            cx = col_m1[i].center().x
            vx = snap_down(cx - r["via"] / 2)
            if vy - col_m1[i].bottom < r["m1_via_enc1"] or col_m1[i].top - vy - r["via"] < r["m1_via_enc1"]:
                raise RuntimeError("drain column too short for the met2 strap via; use a wider finger")
            rect(cell, "via", kdb.Box(vx, vy, vx + r["via"], vy + r["via"]))
        x0 = snap_down(col_m1[d_cols[0]].center().x - r["via"] / 2) - r["m2_via_enc1"]
        x1 = snap_down(col_m1[d_cols[-1]].center().x - r["via"] / 2) + r["via"] + r["m2_via_enc1"]
        d_m2 = kdb.Box(x0, vy - r["m2_via_enc"], x1, vy + r["via"] + r["m2_via_enc"])
        d_m2 = _grow_to_min(d_m2, r["m2_w"], r["m2_area"])
        rect(cell, "met2", d_m2)
        d_terms.append(Term("met2", d_m2))

    # implant: nsdm/psdm = diff + 0.125 (min width), nwell for the pfet
    sd = "nsdm" if kind == "n" else "psdm"
    imp = diff.enlarged(r["sdm_enc"], r["sdm_enc"])
    rect(cell, sd, _grow_to_min(imp, r["sdm_w"], 0))
    if kind == "p":
        rect(cell, "nwell", _grow_to_min(diff.enlarged(r["nwell_enc"], r["nwell_enc"]), r["nwell_w"], 0))
    if lvt:   # LVTN over the whole diffusion (every gate) + 0.18
        rect(cell, "lvtn", _grow_to_min(diff.enlarged(r["lvtn_enc"], r["lvtn_enc"]), r["lvtn_w"], 0))

    params = {"model": model, "w_finger": W / 1000, "l": L / 1000, "nf": nf, "w_total": nf * W / 1000}
    return Device(terms={"G": [Term("met1", g_m1)], "S": s_terms, "D": d_terms}, cell=cell, params=params)


def nfet(layout: kdb.Layout, w_finger: float, l: float, nf: int = 1, name: str | None = None,
         d_strap: bool | None = None, rules: dict | None = None, lvt: bool = False) -> Device:
    """Multi-finger sky130_fd_pr__nfet_01v8 (no body contact: place it in a ptap_ring).

    w_finger : width of one finger in um (total W = nf * w_finger); >= 0.42
    l        : gate length in um; >= 0.15
    nf       : number of fingers (gates); source columns are the even ones (S D S D ...)
    name     : cell name (made unique); default nfet_W<w>_L<l>_nf<nf>
    d_strap  : met2 strap over the drain columns (default: when there are >= 2 drain columns)
    rules    : rule overrides in nm (planted-fault test cases only)
    lvt      : sky130_fd_pr__nfet_01v8_lvt (LVTN 125/44 = diffusion + 0.18); see nfet_lvt

    Geometry: diffusion from (0, 0) to (total, W); poly fingers vertical; gates tied by a
    contacted poly bar above the diffusion (licon + NPC + li + mcon + met1 "G" strap);
    sources strapped on met1 below the diffusion; nsdm = diff + 0.125.
    """
    return _mos(layout, w_finger, l, nf, "n", name, d_strap, rules, lvt)


def pfet(layout: kdb.Layout, w_finger: float, l: float, nf: int = 1, name: str | None = None,
         d_strap: bool | None = None, rules: dict | None = None, lvt: bool = False) -> Device:
    """Multi-finger sky130_fd_pr__pfet_01v8: same as nfet with psdm and nwell = diff + 0.18.

    Put it inside an ntap_ring (n-tap + nsdm + nwell) which provides the body.
    lvt=True: sky130_fd_pr__pfet_01v8_lvt (LVTN = diffusion + 0.18; needs l >= 0.35).
    """
    return _mos(layout, w_finger, l, nf, "p", name, d_strap, rules, lvt)


def nfet_lvt(layout: kdb.Layout, w_finger: float, l: float, nf: int = 1, name: str | None = None,
             d_strap: bool | None = None, rules: dict | None = None) -> Device:
    """sky130_fd_pr__nfet_01v8_lvt: nfet() plus LVTN (125/44) = diffusion + 0.18 (Magic reads the
    gate under LVTN as nfetlvt).  Keep >= 0.36 um (lvtn.3a; 0.415 in the S/D direction,
    lvtn.3b) between its LVTN and the gate of a non-lvt fet, and LVTN of two devices either
    merged or >= 0.38 apart (lvtn.2)."""
    return _mos(layout, w_finger, l, nf, "n", name, d_strap, rules, True)


def pfet_lvt(layout: kdb.Layout, w_finger: float, l: float, nf: int = 1, name: str | None = None,
             d_strap: bool | None = None, rules: dict | None = None) -> Device:
    """sky130_fd_pr__pfet_01v8_lvt: pfet() plus LVTN = diffusion + 0.18; l >= 0.35 um."""
    return _mos(layout, w_finger, l, nf, "p", name, d_strap, rules, True)


# ----------------------------------------------------------------------------- MiM capacitor
def mim_cap(layout: kdb.Layout, w: float, l: float, name: str | None = None, tab: float = 1.5,
            rules: dict | None = None, top_m2: bool = False, top_m2_pos: float = 0.5) -> Device:
    """sky130_fd_pr__cap_mim_m3_1 unit.

    w, l   : capm (89/44) size in um along x and y (this is the W/L Magic extracts); >= 1.0
    tab    : length (um) of the met3 bottom-plate tab (left, -x) and the met4 top-plate tab
             (right, +x) that carry the connection points
    rules  : rule overrides in nm (planted-fault test cases only, e.g. {"via3_space": 195})
    top_m2 : also bring the top plate down to met2: a via stack met4 -> met2 (0.6 um landing)
             in the met4 tab, its met3 pad >= capm_m3_space (1.34) from capm (needs tab >= 2.0);
             appended to "CTOP" as a third term ("met2" pad), so CTOP[0], [1] keep their meaning
    top_m2_pos : where that stack sits along the tab, 0 = bottom end .. 1 = top end (0.5: middle)

    Drawn: capm (0,0)-(w,l); met3 bottom plate = capm + 0.14 on every side, plus a tab to the
    left holding a via2 array down to a met2 pad ("CBOT"), the via2 cuts >= 1 um from capm
    (capm.8); via3 array on capm with capm enclosure 0.14, met4 top plate over capm with a tab
    to the right ("CTOP").  Keep unrelated met3 >= 1.34 um from capm (capm.11 in Magic).
    """
    r = _rules(rules)
    W, Lc, T = um(w), um(l), um(tab)
    if min(W, Lc) < r["capm_w"]:
        raise ValueError("capm w, l >= 1.0 um (capm.1)")
    cell = new_cell(layout, name or f"mim_W{_fmt(w)}_L{_fmt(l)}")
    capm = rect(cell, "capm", kdb.Box(0, 0, W, Lc))
    e3 = r["m3_capm_enc"]
    plate = kdb.Box(-e3, -e3, W + e3, Lc + e3)
    rect(cell, "met3", plate)
    tab3 = kdb.Box(plate.left - T, plate.bottom, plate.left, plate.top)
    rect(cell, "met3", tab3)
    # via2 array in the tab, at least max(1 um, capm.8) from capm
    keep = max(1000, r["capm_via2_space"])
    v2_region = kdb.Box(tab3.left, tab3.bottom, -keep, tab3.top).enlarged(-r["m2_via2_enc1"], -r["m2_via2_enc1"])
    if v2_region.width() < r["via2"] or v2_region.height() < r["via2"]:
        raise ValueError("tab too short for the bottom-plate via2 array")
    v2 = cut_array(cell, "via2", v2_region, r["via2"], r["via2_space"])
    m2pad = kdb.Box(v2[0].left, v2[0].bottom, v2[-1].right, v2[-1].top).enlarged(r["m2_via2_enc1"], r["m2_via2_enc1"])
    m2pad = _grow_to_min(m2pad, r["m2_w"], r["m2_area"])
    rect(cell, "met2", m2pad)
    # via3 array on capm, met4 top plate + tab
    v3_region = capm.enlarged(-r["capm_via3_enc"], -r["capm_via3_enc"])
    cut_array(cell, "via3", v3_region, r["via3"], r["via3_space"])
    top4 = kdb.Box(0, 0, W + T, Lc)
    rect(cell, "met4", top4)
    tab4 = kdb.Box(plate.right, 0, W + T, Lc)
    ctop = [Term("met4", top4), Term("met4", tab4)]
    if top_m2:
        land = 600
        x0 = W + r["capm_m3_space"] + 20
        y0 = snap_down((Lc - land) * min(max(top_m2_pos, 0.0), 1.0))
        pads = via_stack(cell, kdb.Box(x0, y0, x0 + land, y0 + land), "met2", "met4", rules=rules)
        if pads["met3"].left < W + r["capm_m3_space"] or pads["met4"].right > W + T:
            raise ValueError(f"tab={tab} too short for the top-plate via stack (top_m2); use >= 2.0")
        ctop.append(Term("met2", pads["met2"]))
    params = {"model": "sky130_fd_pr__cap_mim_m3_1", "w": W / 1000, "l": Lc / 1000}
    return Device(terms={"CTOP": ctop,
                         "CBOT": [Term("met3", tab3), Term("met2", m2pad), Term("met3", plate)]},
                  cell=cell, params=params)


# ----------------------------------------------------------------------------- poly resistor
XPO_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


def xpo_length(nseg: int, seg: int, ext: int, rules: dict | None = None) -> int:
    """Length (nm) Magic extracts for a res_xhigh_po_0p35 serpentine (measured, Magic 8.3):
    the straight lengths of the POLYRES body plus, per bend, the space between the segments
    plus one square (two corner squares counted half each): nseg*seg + ext + (nseg-1)*(w + space)."""
    r = _rules(rules)
    return nseg * seg + ext + (nseg - 1) * (r["xpo_w"] + r["xpo_space"])


def res_xhigh_po_0p35(layout: kdb.Layout, l: float, nseg: int | None = None, seg_max: float = 10.0,
                      name: str | None = None, rules: dict | None = None) -> Device:
    """sky130_fd_pr__res_xhigh_po_0p35 (W = 0.35 um), one device folded into a serpentine.

    l       : the resistor length Magic extracts (= the schematic's L), um
    nseg    : number of vertical segments joined by poly bends (default: the fewest with each
              segment <= seg_max um)
    Drawn (vertical segments, pitch w + 0.21, segment 0 at x = 0, bodies from y = 0 up):
      poly 66/20 body + bends + two terminals (2.08 um of poly beyond the body);
      POLYRES 66/13 over the body only (Magic: xpc = terminal + 0.08, uhrpoly = the rest);
      licon slot 0.19 x 2.0 per terminal (licon.1b/c), li over the terminal, mcon row, met1;
      NPC = poly bbox + 0.095, PSDM = + 0.11, URPM 79/20 = + 0.2 (>= 1.27 wide).
    Magic extracts ONE device with l = xpo_length(...) (= l, exactly: the spare nm left over by
    the segment split lengthen segment 0 at its terminal end).  The body is the substrate.
    Terminals "A" (segment 0, bottom end) and "B" (the last segment: top end for odd nseg,
    bottom end for even), each a met1 bar (0.29 wide) over the contact slot; also li boxes.
    Keep other poly >= 0.48 um, diffusion >= 0.48 um and n+ diffusion >= 0.53 um away.
    """
    r = _rules(rules)
    L = um(l)
    W, sp = r["xpo_w"], r["xpo_space"]
    bend = W + sp
    if nseg is None:
        nseg = max(1, math.ceil((L + bend) / (um(seg_max) + bend)))
    seg = snap_down((L - (nseg - 1) * bend) / nseg)
    ext = L - (nseg - 1) * bend - nseg * seg
    if seg < 2 * W or ext < 0:
        raise ValueError(f"l={l} too short for {nseg} segments")
    cell = new_cell(layout, name or f"rxpo_L{_fmt(l)}")
    xs = [i * bend for i in range(nseg)]
    body = kdb.Region()
    for i, x in enumerate(xs):
        body.insert(kdb.Box(x, -ext if i == 0 else 0, x + W, seg))
        if i < nseg - 1:
            if i % 2 == 0:
                body.insert(kdb.Box(x, seg, xs[i + 1] + W, seg + W))
            else:
                body.insert(kdb.Box(x, -W, xs[i + 1] + W, 0))
    body.merge()
    T = r["xpo_term"]
    ends = [(xs[0], -ext, -1)]                        # (x, body end y, direction)
    ends.append((xs[-1], seg, +1) if nseg % 2 == 1 else (xs[-1], 0 if nseg > 1 else -ext, -1))
    if nseg == 1:
        ends = [(0, -ext, -1), (0, seg, +1)]
    poly = body.dup()
    terms = {}
    e, lw, ll = r["xpo_licon_enc"], r["xpo_licon_w"], r["xpo_licon_l"]
    for key, (x, y, d) in zip(("A", "B"), ends):
        tp = kdb.Box(x, y, x + W, y + d * T)
        poly.insert(tp)
        y_in, y_out = y, y + d * (T - e)                       # licon from the body end outwards
        lic = rect(cell, "licon", kdb.Box(x + (W - lw) // 2, min(y_in, y_out), x + (W + lw) // 2,
                                          max(y_in, y_out)))
        assert lic.height() == ll, (lic.height(), ll)
        li = rect(cell, "li", kdb.Box(x, min(y - d * e, y + d * T), x + W, max(y - d * e, y + d * T)))
        mc = r["mcon"]
        cx = x + W // 2
        ys = cut_positions(lic.bottom, lic.top, mc, r["mcon_space"])
        mx0 = snap_down(cx - mc / 2)
        for yy in ys:
            rect(cell, "mcon", kdb.Box(mx0, yy, mx0 + mc, yy + mc))
        m1 = kdb.Box(mx0 - r["m1_mcon_enc1"], ys[0] - r["m1_mcon_enc1"], mx0 + mc + r["m1_mcon_enc1"],
                     ys[-1] + mc + r["m1_mcon_enc1"])
        rect(cell, "met1", m1)
        terms[key] = [Term("met1", m1), Term("li", li)]
    poly.merge()
    for pp in poly.each():
        cell.shapes(layer_index(layout, "poly")).insert(pp)
    for pp in body.each():
        cell.shapes(layer_index(layout, "polyres")).insert(pp)
    pb = poly.bbox()
    rect(cell, "npc", pb.enlarged(r["xpo_npc_enc"], r["xpo_npc_enc"]))
    rect(cell, "psdm", pb.enlarged(r["xpo_psdm_enc"], r["xpo_psdm_enc"]))
    rect(cell, "urpm", _grow_to_min(pb.enlarged(r["urpm_enc"], r["urpm_enc"]), r["urpm_w"], 0))
    if xpo_length(nseg, seg, ext, rules) != L:
        raise AssertionError("resistor length bookkeeping")
    params = {"model": XPO_MODEL, "l": L / 1000, "w": W / 1000, "nseg": nseg, "seg": seg / 1000,
              "ext": ext / 1000}
    return Device(terms=terms, cell=cell, params=params)


# ----------------------------------------------------------------------------- tap rings
def _tap_ring(layout: kdb.Layout, box, width: float, kind: str, name: str | None,
              rules: dict | None) -> Device:
    r = _rules(rules)
    inner = as_box(box)
    bw = um(width)
    lc = r["licon"]
    if bw < lc + 2 * r["diff_licon_enc"]:
        raise ValueError(f"ring width >= {(lc + 2 * r['diff_licon_enc']) / 1000} um")
    cell = new_cell(layout, name or f"{kind}tap_ring")
    s = r["sdm_enc"]
    # the band's inner edge sits s outside `inner`, so every ring layer stays outside `inner`
    x0, y0, x1, y1 = inner.left - s - bw, inner.bottom - s - bw, inner.right + s + bw, inner.top + s + bw
    sides = {
        "bottom": kdb.Box(x0, y0, x1, y0 + bw), "top": kdb.Box(x0, y1 - bw, x1, y1),
        "left": kdb.Box(x0, y0 + bw, x0 + bw, y1 - bw), "right": kdb.Box(x1 - bw, y0 + bw, x1, y1 - bw),
    }
    for b in sides.values():
        for lay in ("tap", "li", "met1"):
            rect(cell, lay, b)
    outer = kdb.Box(x0, y0, x1, y1)
    imp = "psdm" if kind == "p" else "nsdm"
    ring_r = kdb.Region(outer.enlarged(s, s)) - kdb.Region(outer.enlarged(-bw - s, -bw - s))
    for p in ring_r.each():
        for b in kdb.Region(p).decompose_trapezoids_to_region().each():
            rect(cell, imp, b.bbox())
    if kind == "n":
        rect(cell, "nwell", outer.enlarged(r["nwell_enc"], r["nwell_enc"]))
    # contacts: licon rows in the band centre; top/bottom rows run into the corners,
    # left/right columns stop clear of them (no licon.2 or merged L-shaped contacts)
    te = r["tap_licon_enc"]
    off = snap_down((bw - lc) / 2)
    mc, ms = r["mcon"], r["mcon_space"]
    moff = snap_down((bw - mc) / 2)
    for key in ("bottom", "top"):
        b = sides[key]
        for x in cut_positions(b.left + te, b.right - te, lc, r["licon_space"]):
            rect(cell, "licon", kdb.Box(x, b.bottom + off, x + lc, b.bottom + off + lc))
        for x in cut_positions(b.left + r["m1_mcon_enc1"], b.right - r["m1_mcon_enc1"], mc, ms):
            rect(cell, "mcon", kdb.Box(x, b.bottom + moff, x + mc, b.bottom + moff + mc))
    gap_l = off + lc + r["licon_space"] + 2 * GRID * 6   # > 0.17 clear of the corner licons
    gap_m = moff + mc + ms + 2 * GRID
    for key in ("left", "right"):
        b = sides[key]
        for y in cut_positions(b.bottom + gap_l - bw, b.top - gap_l + bw, lc, r["licon_space"]):
            rect(cell, "licon", kdb.Box(b.left + off, y, b.left + off + lc, y + lc))
        for y in cut_positions(b.bottom + gap_m - bw, b.top - gap_m + bw, mc, ms):
            rect(cell, "mcon", kdb.Box(b.left + moff, y, b.left + moff + mc, y + mc))
    terms = {"B": [Term("met1", sides[k]) for k in ("bottom", "top", "left", "right")]}
    return Device(terms=terms, cell=cell,
                  params={"kind": kind, "inner": inner, "outer": outer, "width": bw / 1000})


def ptap_ring(layout: kdb.Layout, box, width: float = 0.34, name: str | None = None,
              rules: dict | None = None) -> Device:
    """Closed p-tap guard ring (tap 65/44 + psdm + licon + li + mcon + met1) around `box`.

    box   : keep-out area the ring surrounds (kdb.Box in DBU, or (x0,y0,x1,y1)/DBox in um).
            Every ring layer, psdm included, stays outside it; the tap band starts 0.125 um
            outside `box`.  Draw the ring in the same coordinates as the devices it guards
            (place the ring cell at the origin of the cell whose coordinates `box` uses).
    width : width of the tap/li/met1 band in um (>= 0.29); licon and mcon rows at its centre
    Terminal "B": the four met1 sides (bottom, top, left, right).
    """
    return _tap_ring(layout, box, width, "p", name, rules)


def ntap_ring(layout: kdb.Layout, box, width: float = 0.34, name: str | None = None,
              rules: dict | None = None) -> Device:
    """Closed n-tap ring (tap + nsdm + licon + li + mcon + met1) with nwell = ring + 0.18
    covering the inside too: the body ring of pfets.  Same parameters as ptap_ring."""
    return _tap_ring(layout, box, width, "n", name, rules)
