"""nfets in isolated p-wells (deep n-well), and dummy poly for matched devices.

    grp = iso_group(layout, [(nfet_lvt(ly, 1.0, 0.15, nf=4, name="MA"), "SA"),
                             (nfet_lvt(ly, 1.0, 0.15, nf=2, name="MB"), "SB")], dummies=True)
    g = grp.place(top, x, y)            # Placed; same terminal interface as every primitive
    g.box("MA.S"); g.boxes("MA.B"); g.boxes("VDD")
    keepout(g)                          # box other (non-VDD) diff/tap must stay out of
    keepouts(g)                         # {"ptap", "diff", "nwell", "dnw"} -> box, one per rule

WHAT iso_group DRAWS (group cell coordinates; the n-well's outer lower-left corner is (0, 0))
---------------------------------------------------------------------------------------------
  * ONE deep n-well (dnwell 64/18), a rectangle;
  * per member, its own p-well HOLE (a rectangular gap in the n-well over the DNW) holding the
    member and a closed p-tap ring (primitives.ptap_ring: tap + psdm + licon + li + mcon + met1)
    whose met1 carries a LABEL (text on 68/5, not a port) with the member's body net: Magic names
    the isolated p-well -- the nfet's body -- after it;
  * n-well 64/20 = (DNW + nw_over) minus the holes: the outer ring over the DNW edge and the
    strips between the holes are ONE n-well;
  * a continuous n-tap ring (tap + nsdm + licon + li + mcon + met1; primitives.ntap_ring with its
    own n-well removed) in the middle of the outer n-well ring: the VDD terminal (its met1 is
    labelled ``vdd_label`` on 68/5 unless that is None).
  Members sit side by side in a row in their drawn orientation (gate strap on top, source strap
  below the diffusion), their diffusion bottoms (device y = 0) level, left to right in the order
  given.  Everything is drawn FLAT in the group cell: each member is flattened into it and its
  own cell deleted (measured: an nfet left in a subcell gets the global substrate VSUBS as its
  body in Magic's hierarchical extraction, and a tap in a cell without the n-well gets p-well
  painted round it).  Do not use a member's Device (or its cell) after the call; use the
  group's "N.*" terms.  The group cell itself can be instanced anywhere (its body nets come
  out as ports of its subcircuit where the parent connects to them).

TERMINALS of the returned Device: for a member whose cell is named N:
  "N.G", "N.S", "N.D"  the member's own terms, transformed into the group cell (every Term);
  "N.B"                the four met1 sides (bottom, top, left, right) of N's p-tap ring;
  "VDD"                the four met1 sides (bottom, top, left, right) of the n-tap ring.
PARAMS: "wells": [{"member": N, "net": body_net, "hole_um": [x0, y0, x1, y1], "area_um2",
  "perim_um"}] -- the drawn p-well hole (whole hole; Magic's p-well node area is the whole hole)
  for the diode_pw2dn junction a post-layout bench adds (the kit's model subckt
  sky130_fd_pr__model__parasitic__diode_pw2dn; never in the LVS schematic, Magic extracts no
  junction device); "dnw_um" and "nwell_um" (outer boxes); "members": [N, ...]; "spacing": the
  values used (um); "dummy_poly": {N: [[x0, y0, x1, y1], ...]} the members' dummy stripes.

SPACINGS (um; the limits are measured, sky130-dnw-facts.md; the defaults add margin where cheap)
  tap_hole   0.30  p-tap ring to hole edge (limit 0.13 in both decks; Magic's reader paints
                   p-well = tap + 0.13 and needs it inside the hole)
  strip      1.50  n-well strip between two holes (limit 0.84 nwell.1).  With tap_hole the
                   tap-to-tap distance across a strip is 2.10: Magic merges the two p-wells
                   (silent short, DRC clean) at a tap-to-tap distance <= 1.10
  dnw_in     1.03  DNW under the ring, from the hole edge (limit 1.03: KLayout nwell.6, Magic
                   nwell.5a,7; 1.00 fails in both)
  nw_over    0.40  n-well beyond the DNW edge (limit 0.40, Magic only)
  ntap_w     0.34  n-tap band, centred in the 1.43 ring: n-well enclosure 0.545 on both sides
                   (limit 0.18, Magic diff/tap.10)
  margin_top / margin_bottom 1.5, margin_side 0.5: clear distance from the member's cell bbox
                   (implants, poly and the gate / source straps included) to the inner edge of
                   its p-tap ring band: three 0.5 um routing tracks above the gate strap and
                   below the source strap, and the source strap >= 0.5 from the ring.

CLEARANCES A PLACER MUST KEEP OUTSIDE THE GROUP (measured limits; ``keepout`` gives the boxes)
  NW = the group's n-well outer box (= the cell's bbox), DNW = the deep n-well box:
  * substrate p-tap (guard ring) tap edge      >= 0.13 from NW  (0.53 from DNW; Magic only)
  * substrate nfet diffusion                   >= 0.34 from NW  (0.74 from DNW; Magic diff/tap.9)
  * another deep n-well                        >= 6.3 from DNW  (dnwell.2, both decks)
  * an n-well on another net (e.g. a pfet well) >= 4.5 from DNW (Magic nwell.7 only); never let
    such an n-well touch or overlap NW (it would join VDD); n-well to n-well space is 1.27
  * the usual implant rules (nsdm of the n-tap ring ends 0.42 inside NW, so a substrate p-tap
    psdm at 0.13 does not reach it).
  Join the VDD rings of two groups with metal (separate n-wells are separate nets).

DUMMY POLY (dummy_poly, iso_group(dummies=True)): one unconnected poly stripe at each end of a
  MOSFET's diffusion, same L and y extent as the gates, drawn in the device's cell, never over
  the diffusion (no device is extracted).  Default position: as near as poly.4 allows (0.075
  from the diffusion edge).  The gate pitch of the primitives (L + 0.28) cannot be kept exactly:
  the outer S/D region is 0.285 long, so the next pitch position lands 0.005 INTO the
  diffusion; the stripe therefore sits 0.36 from the outer gate (the inner gate-to-gate
  space is 0.28).  on_pitch=True instead uses the next gate-pitch position that clears poly.4
  (two pitches out for the primitives).
"""
from __future__ import annotations

import klayout.db as kdb

from layout import primitives as P
from layout.primitives import Device, Placed, Term, um

# default spacings (um), see the module docstring
TAP_HOLE = 0.30
STRIP = 1.50
DNW_IN = 1.03
NW_OVER = 0.40
NTAP_W = 0.34
RING_W = 0.34
MARGIN_TOP = 1.5
MARGIN_BOTTOM = 1.5
MARGIN_SIDE = 0.5

# measured limits (um) the group enforces on its arguments / keepout() uses
LIM_TAP_HOLE = 0.13
LIM_STRIP = 0.84
LIM_TAP_TAP = 1.11            # Magic p-well merge across a strip
LIM_NW_OVER = 0.40
LIM_NTAP_ENC = 0.18
LIM_MARGIN = 0.30             # device implants to the ring's psdm: keep >= 0.175 clear
KEEPOUT = {                   # rule -> (reference box, distance um)
    "ptap": ("nwell", 0.13),  # substrate p-tap (guard ring) tap edge
    "diff": ("nwell", 0.34),  # substrate nfet diffusion (also covers "ptap")
    "nwell": ("dnw", 4.5),    # an n-well on another net (Magic nwell.7)
    "dnw": ("dnw", 6.3),      # another deep n-well (dnwell.2)
}

DNWELL = (64, 18)
LABEL_DT = 5                  # met1 label purpose (68/5): a text, not a port


def _box_um(b: kdb.Box) -> list[float]:
    return [b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000]


def as_dbu(b_um) -> kdb.Box:
    return kdb.Box(um(b_um[0]), um(b_um[1]), um(b_um[2]), um(b_um[3]))


def _label(cell: kdb.Cell, box: kdb.Box, text: str) -> None:
    """Text `text` on met1 label purpose (68/5) at the centre of `box` (on the 5 nm grid)."""
    ly = cell.layout()
    cx, cy = P.snap_down((box.left + box.right) / 2), P.snap_down((box.bottom + box.top) / 2)
    cell.shapes(ly.layer(P.PIN_LAYERS["met1"], LABEL_DT)).insert(kdb.Text(text, kdb.Trans(cx, cy)))


def _insert_region(cell: kdb.Cell, layer: tuple[int, int], reg: kdb.Region) -> None:
    """Insert a region as rectangles (no polygons with holes / cut lines in the GDS)."""
    li = cell.layout().layer(*layer)
    for p in reg.merged().decompose_trapezoids_to_region().each():
        if not p.is_box():
            raise RuntimeError(f"non-rectangular piece on {layer}: {p}")
        cell.shapes(li).insert(p.bbox())


def _merge_in(cell: kdb.Cell, dev: Device) -> list[Term]:
    """Copy a ring Device's shapes into `cell` (drawn in `cell`'s coordinates) and delete the
    ring's own cell; returns its "B" terms.  Taps must sit in the same cell as the n-well and
    the DNW: Magic reads each cell on its own (a tap cell without n-well gets p-well painted
    round it: "Can't overlap those layers", nwell.4, hvi.5, nwell.5a,7)."""
    cell.copy_shapes(dev.cell)
    terms = [Term(t.layer, kdb.Box(t.box)) for t in dev.terms["B"]]
    cell.layout().delete_cell(dev.cell.cell_index())
    return terms


# ----------------------------------------------------------------------------- dummy poly
def dummy_poly(layout: kdb.Layout, dev: Device, on_pitch: bool = False,
               rules: dict | None = None) -> list[kdb.Box]:
    """Add one unconnected poly stripe at each end of `dev`'s diffusion (in dev.cell).

    dev      : a MOSFET Device from primitives (nfet/nfet_lvt/pfet/...): one diffusion
               rectangle, vertical gate stripes crossing it, a contacted poly bar above.
    on_pitch : False (default) -> the stripe's inner edge 0.075 (poly.4) from the diffusion;
               True -> the first position on the gate pitch that clears poly.4.
    The stripe has the gates' width (L) and y extent.  Raises if it would come nearer than
    poly.2 (0.21) to any other poly of the device or touch the diffusion.  Returns the two
    boxes (left, right) in device coordinates; they are also in dev.params["dummy_poly"].
    Calling it twice on one device is refused.
    """
    r = P._rules(rules)
    if dev.params.get("dummy_poly"):
        raise ValueError(f"{dev.cell.name} already has dummy poly")
    cell = dev.cell
    diff = kdb.Region(cell.shapes(P.layer_index(layout, "diff"))).merged()
    poly = kdb.Region(cell.shapes(P.layer_index(layout, "poly"))).merged()
    if diff.count() != 1:
        raise ValueError(f"{cell.name}: expected one diffusion rectangle, found {diff.count()}")
    dbox = diff.bbox()
    gates = []
    for s in cell.shapes(P.layer_index(layout, "poly")).each():
        b = s.bbox()
        if b.left >= dbox.left and b.right <= dbox.right and b.bottom < dbox.bottom and b.top > dbox.top:
            gates.append(b)
    gates.sort(key=lambda b: b.left)
    if not gates:
        raise ValueError(f"{cell.name}: no gate stripe crosses the diffusion")
    L = gates[0].width()
    y0, y1 = gates[0].bottom, gates[0].top
    if any(g.width() != L or g.bottom != y0 or g.top != y1 for g in gates):
        raise ValueError(f"{cell.name}: gate stripes differ in width or height")
    pitch = gates[1].left - gates[0].left if len(gates) > 1 else L + 2 * r["licon_gate"] + r["licon"]
    sp = r["poly_diff_space"]
    if on_pitch:
        k = 1
        while gates[0].left - k * pitch + L > dbox.left - sp:
            k += 1
        xl = gates[0].left - k * pitch
        xr = gates[-1].left + k * pitch
    else:
        xl = dbox.left - sp - L
        xr = dbox.right + sp
    boxes = [kdb.Box(xl, y0, xl + L, y1), kdb.Box(xr, y0, xr + L, y1)]
    for b in boxes:
        if not (kdb.Region(b) & diff.sized(sp)).is_empty():
            raise RuntimeError(f"dummy poly {b} within poly.4 of the diffusion")
        near = poly.interacting(kdb.Region(b.enlarged(r["poly_space"] - 1, r["poly_space"] - 1)))
        if not near.is_empty():
            raise RuntimeError(f"dummy poly {b} within poly.2 of {near.bbox()}")
    for b in boxes:
        P.rect(cell, "poly", b)
    dev.params["dummy_poly"] = [_box_um(b) for b in boxes]
    return boxes


# ----------------------------------------------------------------------------- the group
def iso_group(layout: kdb.Layout, members, name: str | None = None, strip: float = STRIP,
              ring_w: float = RING_W, rules: dict | None = None, *, tap_hole: float = TAP_HOLE,
              dnw_in: float = DNW_IN, nw_over: float = NW_OVER, ntap_w: float = NTAP_W,
              margin_top: float = MARGIN_TOP, margin_bottom: float = MARGIN_BOTTOM,
              margin_side: float = MARGIN_SIDE, dummies: bool = False, dummy_on_pitch: bool = False,
              vdd_label: str | None = "VDD", check: bool = True) -> Device:
    """One deep n-well holding every member nfet in its own isolated p-well (see module doc).

    members : list of (Device, body_net) -- Devices from primitives.nfet / nfet_lvt, each used
              once; body_net labels the member's p-tap ring (names the p-well net in Magic).
    name    : group cell name (default "isogroup", made unique)
    strip   : n-well strip between neighbouring holes (um)
    ring_w  : width of each p-tap ring band (um, >= 0.29)
    rules   : primitive rule overrides (nm) forwarded to the rings (planted faults only)
    tap_hole, dnw_in, nw_over, ntap_w, margin_* : see SPACINGS in the module doc (um)
    dummies : add dummy_poly() to every member first (mutates the member cells)
    check   : refuse values under the measured limits (planted-fault cases pass check=False)
    """
    if not members:
        raise ValueError("iso_group needs at least one member")
    names = [d.cell.name for d, _ in members]
    if len(set(names)) != len(names) or len({id(d) for d, _ in members}) != len(members):
        raise ValueError(f"each member must be a distinct device cell: {names}")
    r = P._rules(rules)
    s = r["sdm_enc"]
    TH, ST, DI, NO, NW_ = um(tap_hole), um(strip), um(dnw_in), um(nw_over), um(ntap_w)
    RW = um(ring_w)
    MT, MB, MS = um(margin_top), um(margin_bottom), um(margin_side)
    if check:
        errs = []
        if tap_hole < LIM_TAP_HOLE:
            errs.append(f"tap_hole {tap_hole} < {LIM_TAP_HOLE}")
        if strip < LIM_STRIP or 2 * tap_hole + strip < LIM_TAP_TAP:
            errs.append(f"strip {strip} (tap-to-tap {2 * tap_hole + strip:.3f}) under "
                        f"{LIM_STRIP} / {LIM_TAP_TAP}")
        if dnw_in < DNW_IN:
            errs.append(f"dnw_in {dnw_in} < {DNW_IN}")
        if nw_over < LIM_NW_OVER:
            errs.append(f"nw_over {nw_over} < {LIM_NW_OVER}")
        if min(margin_top, margin_bottom, margin_side) < LIM_MARGIN:
            errs.append(f"margins must be >= {LIM_MARGIN}")
        ring = DI + NO
        if NW_ + 2 * um(LIM_NTAP_ENC) > ring:
            errs.append(f"ntap_w {ntap_w} does not fit the {ring / 1000} ring with 0.18 enclosure")
        if errs:
            raise ValueError("iso_group: " + "; ".join(errs))
    for d, net in members:
        if not isinstance(net, str) or not net or any(c.isspace() for c in net):
            raise ValueError(f"body net of {d.cell.name} must be a non-empty name: {net!r}")
        if not str(d.params.get("model", "")).startswith("sky130_fd_pr__nfet"):
            raise ValueError(f"{d.cell.name} is not an nfet ({d.params.get('model')})")
    if dummies:
        for d, _ in members:
            if not d.params.get("dummy_poly"):
                dummy_poly(layout, d, on_pitch=dummy_on_pitch)

    # ---- geometry in "device row" coordinates: member i's origin at (xoff_i, 0)
    slots = []
    x_hole = 0
    for d, net in members:
        b = d.bbox()
        # keep box handed to ptap_ring: its tap band starts s outside it
        k_rel = kdb.Box(b.left - (MS - s), b.bottom - (MB - s), b.right + (MS - s), b.top + (MT - s))
        tap_out = k_rel.enlarged(s + RW, s + RW)
        hole_rel = tap_out.enlarged(TH, TH)
        xoff = x_hole - hole_rel.left
        slots.append((d, net, xoff, k_rel, hole_rel))
        x_hole = hole_rel.right + xoff + ST
    holes_row = [h.moved(xo, 0) for (_, _, xo, _, h) in slots]
    hall = holes_row[0]
    for h in holes_row[1:]:
        hall = hall + h
    dnw_row = hall.enlarged(DI, DI)
    nw_row = dnw_row.enlarged(NO, NO)
    sx, sy = -nw_row.left, -nw_row.bottom        # shift: n-well outer lower-left -> (0, 0)
    sh = kdb.Trans(sx, sy)

    cell = P.new_cell(layout, name or "isogroup")
    terms: dict[str, list[Term]] = {}
    wells = []
    holes = []
    dummy: dict[str, list] = {}
    for (d, net, xoff, k_rel, hole_rel) in slots:
        n = d.cell.name
        pl = d.place(cell, x=xoff + sx, y=sy, dbu=True)
        for t, ts in pl.terms.items():
            terms[f"{n}.{t}"] = ts
        if d.params.get("dummy_poly"):
            dummy[n] = [_box_um(as_dbu(b).transformed(pl.trans)) for b in d.params["dummy_poly"]]
        # flatten the member into the group cell (see the module doc: an nfet left in its
        # own cell gets the global substrate as body in Magic's hierarchical extraction)
        pl.inst.flatten()
        if d.cell.parent_cells() == 0 and d.cell.child_cells() == 0:
            layout.delete_cell(d.cell.cell_index())
        keep = k_rel.moved(xoff + sx, sy)
        ring = P.ptap_ring(layout, keep, width=ring_w, name=f"{cell.name}_{n}_ptap", rules=rules)
        terms[f"{n}.B"] = _merge_in(cell, ring)
        _label(cell, terms[f"{n}.B"][0].box, net)
        hole = hole_rel.moved(xoff + sx, sy)
        holes.append(hole)
        wells.append({"member": n, "net": net, "hole_um": _box_um(hole),
                      "area_um2": round(hole.width() * hole.height() / 1e6, 6),
                      "perim_um": round(2 * (hole.width() + hole.height()) / 1000, 6)})
    dnw = dnw_row.transformed(sh)
    nwb = nw_row.transformed(sh)
    _insert_region(cell, DNWELL, kdb.Region(dnw))
    nreg = kdb.Region(nwb)
    for h in holes:
        nreg -= kdb.Region(h)
    _insert_region(cell, P.LAYERS["nwell"], nreg)

    # n-tap ring centred in the outer n-well ring (ntap_ring's own n-well is removed: the
    # group's n-well, with its holes, is the only one)
    hall_c = hall.transformed(sh)
    a = P.snap_down((DI + NO - NW_) / 2)                 # hole bbox -> inner band edge
    nt = P.ntap_ring(layout, hall_c.enlarged(a - s, a - s), width=ntap_w,
                     name=f"{cell.name}_ntap", rules=rules)
    nt.cell.shapes(P.layer_index(layout, "nwell")).clear()
    terms["VDD"] = _merge_in(cell, nt)
    if vdd_label:
        _label(cell, terms["VDD"][0].box, vdd_label)

    params = {
        "wells": wells, "dnw_um": _box_um(dnw), "nwell_um": _box_um(nwb),
        "members": names,
        "spacing": {"tap_hole": TH / 1000, "strip": ST / 1000, "dnw_in": DI / 1000,
                    "nw_over": NO / 1000, "ntap_w": NW_ / 1000, "ring_w": RW / 1000,
                    "ntap_enc_in": a / 1000, "ntap_enc_out": (DI + NO - a - NW_) / 1000,
                    "tap_to_tap": (2 * TH + ST) / 1000, "margin_top": MT / 1000,
                    "margin_bottom": MB / 1000, "margin_side": MS / 1000},
        "dummy_poly": dummy,
    }
    return Device(terms=terms, cell=cell, params=params)


# ----------------------------------------------------------------------------- placer help
def keepout(obj, rule: str = "diff") -> kdb.Box:
    """Box (DBU, in the coordinates of `obj`) another shape must stay OUT of, for one rule.

    obj  : the Device from iso_group (cell coordinates) or its Placed (parent coordinates).
    rule : "diff"  (default) substrate diffusion and taps: n-well box + 0.34 (also covers the
                   0.13 of a substrate p-tap guard ring)
           "ptap"  substrate p-tap only: n-well box + 0.13
           "nwell" an n-well on another net: DNW box + 4.5 (Magic nwell.7)
           "dnw"   another deep n-well: DNW box + 6.3 (dnwell.2)
    "Out" means: the other shape must not overlap the returned box (touching its edge is the
    limit itself).  For another group, its own keepout(.., "dnw") is symmetric: keep the two
    DNW boxes >= 6.3 apart, i.e. the other DNW box outside this box.
    """
    if rule not in KEEPOUT:
        raise KeyError(f"rule must be one of {sorted(KEEPOUT)}")
    if isinstance(obj, Placed):
        dev, t = obj.device, obj.trans
    else:
        dev, t = obj, kdb.Trans()
    ref, d = KEEPOUT[rule]
    x0, y0, x1, y1 = dev.params["nwell_um" if ref == "nwell" else "dnw_um"]
    return kdb.Box(um(x0), um(y0), um(x1), um(y1)).enlarged(um(d), um(d)).transformed(t)


def keepouts(obj) -> dict[str, kdb.Box]:
    """{rule: keepout(obj, rule)} for every rule of KEEPOUT."""
    return {k: keepout(obj, k) for k in KEEPOUT}
