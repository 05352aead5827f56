"""sky130_fd_pr__res_high_po_<w> (p+ poly resistor, ~300 ohm/sq), drawn by the project itself.

    from layout.res_poly import res_high_po
    r = res_high_po(layout, w=2.85, l=2.25)      # -> primitives.Device
    p = r.place(top, x, y)                         # Placed; p.box("A"), p.box("B") (met1)

One straight vertical segment (no serpentine), bottom end of the body at y = 0, body from
x = 0 to x = w.  Same construction as primitives.res_xhigh_po_0p35, with the RPM implant
(86/20, Magic layer RPM) in place of URPM (79/20):

  poly 66/20   : the body w x l plus a terminal of xpo_term (2.08 um) beyond each end
  POLYRES 66/13: the body only.  Magic reads xpc (the resistor contact) = the poly outside
                 POLYRES grown 0.08 into it, and xhrpoly = RPM & POLYRES & POLY & PSDM & NPC
                 minus xpc; it writes l = (xhrpoly length) + 0.16 = the drawn POLYRES length,
                 w = the width, and picks the model by the width (w>2.84 w<2.86 -> _2p85).
  licon 66/44  : per terminal, slots 0.19 x 2.0 (licon.1b / 1c) along the resistor, 0.08 from
                 the xpc border, at 0.52 pitch space across the width (what Magic's own CIF
                 output "slots 80 190 520 80 2000 350" writes for an xpc of this shape):
                 0.35: 1 slot, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8
  li 67/20     : over each terminal (and 0.08 into the body, covering xpc)
  mcon + met1  : an mcon array over the slots, met1 = the array + 0.06 on every side
  NPC 95/20    : poly bbox + 0.095;  PSDM 94/20: + 0.11;  RPM 86/20: + 0.2 (>= 1.27 wide)

Terminals: "A" (bottom end) and "B" (top end), each [met1 bar over the slots (primary), li].
The body (third pin of the kit subckt) is the substrate: put the resistor inside a ptap_ring.
Keep-out (Magic): other poly >= 0.48 um from the resistor (poly.9; its RPM + 0.2 must also not
reach unrelated poly: rpm.3 + rpm.7), any diffusion/tap >= 0.48 um (poly.9, measured: 0.475
fails, 0.48 passes), n+ diffusion >= 0.525 um (rpm.3 + rpm.6 + nsd.5a); RPM to another RPM/URPM
>= 0.84 (rpm.2, KLayout) or merged.  In a ptap_ring whose keep-out box is the device bbox (= RPM,
poly + 0.2) + m: the ring's psdm starts at that box, the resistor's psdm is poly + 0.11, so
m >= 0.29 (KLayout psdm.1, 0.38) unless the gap is filled with psdm (then m >= 0.155, poly.9).

Rules (nm) come from primitives.RULES (xpo_*) plus HPO_RULES below; `rules` overrides any of
them (planted-fault test cases only).
"""
from __future__ import annotations

import klayout.db as kdb

from layout.primitives import (RULES, Device, Term, _fmt, _grow_to_min, cut_array, cut_positions,
                               new_cell, rect, snap_down, um)

#: the kit's fixed widths (um) and their model-name tags
HPO_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
HPO_MODEL = "sky130_fd_pr__res_high_po_{tag}"

#: GDS layer of the 300 ohm/sq poly implant (Magic sky130A.tech: "calma RPM 86 20"; KLayout deck
#: rpm = polygons(86, 20))
RPM_LAYER = (86, 20)

HPO_RULES = {
    "rpm_enc": 200,            # RPM = resistor (with its terminals) + 0.2 (Magic's own RPM output)
    "rpm_w": 1270,             # rpm.1a (KLayout deck and Magic's grow-min)
    "hpo_licon_space": 520,    # slot spacing across the width (Magic: "slots 80 190 520 ...")
}


def _rules(over: dict | None) -> dict:
    r = dict(RULES)
    r.update(HPO_RULES)
    if over:
        unknown = set(over) - set(r)
        if unknown:
            raise KeyError(f"unknown rule override(s): {sorted(unknown)}")
        r.update(over)
    return r


def hpo_model(w: float) -> str:
    """Kit subckt name for width w (one of HPO_WIDTHS); ValueError otherwise."""
    for kw, tag in HPO_WIDTHS.items():
        if abs(w - kw) < 1e-6:
            return HPO_MODEL.format(tag=tag)
    raise ValueError(f"res_high_po width {w} um is not a kit width {sorted(HPO_WIDTHS)}")


def res_high_po(layout: kdb.Layout, w: float, l: float, name: str | None = None,
                rules: dict | None = None) -> Device:
    """sky130_fd_pr__res_high_po_<w>, one straight vertical segment (see the module docstring).

    w : one of 0.35, 0.69, 1.41, 2.85, 5.73 (um); anything else raises ValueError
    l : body length in um (= the L Magic extracts and the schematic's L); >= 0.5
    Returns a Device: terms "A" (bottom), "B" (top) = [Term(met1 bar), Term(li)];
    params {model, w, l}.
    """
    r = _rules(rules)
    model = hpo_model(w)
    W, L = um(w), um(l)
    if L < 500:
        raise ValueError(f"l={l} um: this generator draws l >= 0.5 um")
    cell = new_cell(layout, name or f"rhpo_W{_fmt(w)}_L{_fmt(l)}")
    T, e = r["xpo_term"], r["xpo_licon_enc"]
    lw, ll = r["xpo_licon_w"], r["xpo_licon_l"]
    body = kdb.Box(0, 0, W, L)
    poly = rect(cell, "poly", kdb.Box(0, -T, W, L + T))
    rect(cell, "polyres", body)
    # licon slot columns across the width, centred (0.08 from the xpc side edges at least)
    xs = cut_positions(e, W - e, lw, r["hpo_licon_space"])
    if not xs:
        raise ValueError(f"w={w}: no licon slot fits")
    terms = {}
    mc, ms = r["mcon"], r["mcon_space"]
    for key, y_end, d in (("A", 0, -1), ("B", L, +1)):
        y0, y1 = sorted((y_end, y_end + d * (T - e)))          # slot from the body end outwards
        for x in xs:
            lic = rect(cell, "licon", kdb.Box(x, y0, x + lw, y1))
            assert lic.height() == ll, (lic.height(), ll)
        li = rect(cell, "li", kdb.Box(0, min(y_end - d * e, y_end + d * T), W,
                                      max(y_end - d * e, y_end + d * T)))
        slots = kdb.Box(xs[0], y0, xs[-1] + lw, y1)
        if slots.width() < mc:     # a single 0.19 slot: one mcon column centred on it
            cx = snap_down(slots.center().x - mc / 2)
            region = kdb.Box(cx, y0, cx + mc, y1)
        else:
            region = slots
        cuts = cut_array(cell, "mcon", region, mc, ms)
        cb = cuts[0]
        for c in cuts[1:]:
            cb = cb + c
        m1 = cb.enlarged(r["m1_mcon_enc1"], r["m1_mcon_enc1"])
        m1 = _grow_to_min(m1, r["m1_w"], r["m1_area"])
        rect(cell, "met1", m1)
        terms[key] = [Term("met1", m1), Term("li", li)]
    rect(cell, "npc", poly.enlarged(r["xpo_npc_enc"], r["xpo_npc_enc"]))
    rect(cell, "psdm", poly.enlarged(r["xpo_psdm_enc"], r["xpo_psdm_enc"]))
    rpm = _grow_to_min(poly.enlarged(r["rpm_enc"], r["rpm_enc"]), r["rpm_w"], 0)
    cell.shapes(layout.layer(*RPM_LAYER)).insert(rpm)
    params = {"model": model, "w": W / 1000, "l": L / 1000, "slots": len(xs)}
    return Device(terms=terms, cell=cell, params=params)


__all__ = ["res_high_po", "hpo_model", "HPO_WIDTHS", "HPO_RULES", "RPM_LAYER"]
