"""MOS capacitors (drain = source = body rail, gate on a bias line) from the project's own nfet/pfet.

    from layout.moscap import mos_cap
    c = mos_cap(layout, "n", w_finger=10.0, l=4.0, nf=20)             # sky130_fd_pr__nfet_01v8
    c = mos_cap(layout, "p", w_finger=10.0, l=4.0, nf=20, lvt=True)   # sky130_fd_pr__pfet_01v8_lvt
    p = c.place(top, x, y);  p.box("G"), p.box("T")

What it draws: a wrapper cell holding primitives.nfet/pfet(..., d_strap=False) -- every finger,
contact and implant exactly as the primitive draws them -- as a child, and, in the wrapper, ties
every drain column to the source strap on met1: a met1 bridge (column width x the 0.14 met1 gap)
from the bottom of each drain column to the source strap below the diffusion.  All S/D columns
thus hang off one met1 bar; no via1 and no met2 is used (the primitive's met2 drain strap is
pointless when D = S), so met2 and above stay free for routing over the capacitor.

The ties are in the wrapper, not in the transistor's cell: Magic extracts each cell on its own,
and a fet whose S and D are one node in its own cell gets "device missing 1 terminal; connecting
remainder to node ..." (one warning per finger), which pgflow.lvs counts as a failure.  The
same warning comes back on any FLATTENED extraction (pgflow.pex flattens first): measured, PEX of
the test cell fails with "Total of 50 warnings." (50 fingers); that is a pgflow.pex matter.

Terminals:
  "G" : [met1 gate strap above the diffusion]                         (as nfet/pfet "G")
  "T" : [met1 bar below the diffusion (primary), the met1 S/D columns..., and, with t_m2=True,
         a met2 bar over the primary one (via1 row)]
The body is NOT in the cell: nfet caps go in a ptap_ring, pfet caps in an ntap_ring, and the
core joins T to that ring's rail (the ring's side below the cap is the natural place).

Extraction (measured, Magic 8.3.629): one device per finger, w = w_finger, l = l, no nf
(e.g. "X0 a_4281_0# a_57_n26# a_0_0# VSUBS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4
ps=10.28 w=10 l=4"); the wrapper joins D and S; Netgen (kit setup) merges them into one device with W = nf * w_finger, and parallel parts
on the same nets into one device with the summed W, which is what an xschem line
"X.. T G T B sky130_fd_pr__nfet_01v8 L=4 W=200 nf=20 m=1" compares with.
"""
from __future__ import annotations

import klayout.db as kdb

from layout import primitives as P
from layout.primitives import Device, Term


def mos_cap(layout: kdb.Layout, kind: str, w_finger: float, l: float, nf: int, lvt: bool = False,
            name: str | None = None, t_m2: bool = False, rules: dict | None = None) -> Device:
    """MOS capacitor: kind "n" (nfet_01v8[_lvt]) or "p" (pfet_01v8[_lvt]); see the module docstring.

    w_finger, l : um (the primitive's limits apply: w_finger >= 0.42, pfet lvt l >= 0.35)
    nf          : number of fingers (the core uses parts of <= 20 fingers)
    t_m2        : also put a met2 bar (via1 row) over the T bar, appended as the last "T" term
    params      : the primitive's (model, w_finger, l, nf, w_total) plus "kind"
    """
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    gen = P.nfet if kind == "n" else P.pfet
    tag = f"{kind}{'lvt' if lvt else ''}"
    cname = name or f"moscap_{tag}_W{P._fmt(w_finger)}_L{P._fmt(l)}_nf{nf}"
    dev = gen(layout, w_finger, l, nf=nf, d_strap=False, rules=rules, lvt=lvt, name=cname + "_fet")
    # the D = S ties go in a wrapper cell around the transistor cell: inside the transistor's own
    # cell Magic would see S and D as one node and warn "device missing 1 terminal" per finger
    cell = P.new_cell(layout, cname)
    cell.insert(kdb.CellInstArray(dev.cell.cell_index(), kdb.Trans()))
    s_bar = dev.box("S")
    sd_cols = [t for t in dev.terms["S"][1:]]
    for t in dev.terms["D"]:
        if t.layer != "met1":
            raise AssertionError("d_strap=False left a non-met1 drain term")
        col = t.box
        if col.bottom > s_bar.top:
            P.rect(cell, "met1", kdb.Box(col.left, s_bar.top, col.right, col.bottom))
        sd_cols.append(Term("met1", kdb.Box(col.left, s_bar.bottom, col.right, col.top)))
    sd_cols.sort(key=lambda t: t.box.left)
    t_terms = [Term("met1", s_bar)] + sd_cols
    if t_m2:
        pads = P.via_stack(cell, s_bar, "met1", "met2", rules=rules)
        t_terms.append(Term("met2", pads["met2"]))
    params = dict(dev.params, kind=kind)
    return Device(terms={"G": list(dev.terms["G"]), "T": t_terms}, cell=cell, params=params)
