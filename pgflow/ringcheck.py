"""Guard-ring check: every nfet diffusion and every MiM (capm) must sit inside a closed,
contacted p-tap ring.

    python -m pgflow.ringcheck GDS TOP        exit 0 = pass, 1 = fail (reasons printed)

What "a ring around X" means here (all on the flattened top cell, klayout.db Regions):
  * tap   : X lies in a HOLE of one merged tap (65/44) polygon -- the ring is closed.  A gap
            anywhere opens the hole and the check fails ("open (gapped)" when a tap polygon's
            bounding box still surrounds X, "missing" when none does: other rings nearby are
            not X's ring);
  * psdm  : that tap polygon is entirely covered by psdm (a p-tap, not an n-tap) and lies
            outside nwell;
  * licon : no licon-free stretch of the tap ring is longer than `max_licon_gap` (the spec's ring row, 1.0 um;
            inclusive): each licon, grown by half the limit, must leave none of the ring
            uncovered, so two licons up to max_licon_gap apart along the ring pass and
            5 nm more fails (tests/cases/ring_licon_gap.py);
  * li    : X lies in a hole of one merged li polygon that covers every licon of the ring;
  * met1  : X lies in a hole of one merged met1 polygon that holds an mcon on that li ring.
Checked objects: diff (65/20) polygons that interact with poly and not with nwell (nfets),
and capm (89/44) polygons.  With outer=True also "the core": the bounding box of every device
layer (diff, poly, capm, dnwell) must lie in the hole of ONE closed p-tap ring that passes the
same psdm / licon / li / met1 checks -- the guard ring around the whole cell (a ring only around
each device does not count: its hole cannot hold the other devices).  A layout with none of them fails (nothing was checked) unless
allow_empty=True.  pfets (diff in nwell) are not checked.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

L = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
     "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20), "psdm": (94, 20), "capm": (89, 44),
     "dnwell": (64, 18)}


@dataclass
class RingResult:
    ok: bool = False
    reasons: list = field(default_factory=list)
    checked: dict = field(default_factory=dict)    # kind -> number of objects checked

    def summary(self) -> str:
        n = ", ".join(f"{v} {k}" for k, v in self.checked.items()) or "nothing"
        if self.ok:
            return f"ringcheck PASS ({n} checked)"
        return "ringcheck FAIL (%s checked)\n  " % n + "\n  ".join(self.reasons)


def _enclosing(region: kdb.Region, obj: kdb.Polygon) -> kdb.Polygon | None:
    """The merged polygon of `region` that has `obj` inside one of its holes, if any."""
    ob = obj.bbox()
    ro = kdb.Region(obj)
    for p in region.each_merged():
        if not p.bbox().contains(ob.p1) or not p.bbox().contains(ob.p2):
            continue
        for h in range(p.holes()):
            hole = kdb.Polygon(list(p.each_point_hole(h)))
            if not hole.bbox().contains(ob.p1) or not hole.bbox().contains(ob.p2):
                continue
            if (ro - kdb.Region(hole)).is_empty():
                return p
    return None


def _where(obj: kdb.Polygon, dbu: float) -> str:
    c = obj.bbox().center()
    return f"({c.x * dbu:.3f}, {c.y * dbu:.3f}) um"


#: the project's spec, whose `ring` sign-off row holds the licon-gap limit.  The limit is the
#: project's (the brief's ring row), not a cell's: test cells without a spec of their own (the
#: testcell, gyrator_core_v1) are checked against it; pass `spec=` to read another spec.
SPEC = Path(__file__).resolve().parent.parent / "spec" / "gyrator_core.yaml"


def spec_max_licon_gap(spec_path: Path = SPEC) -> float:
    """The licon-gap limit (um) of the spec's `ring` sign-off row: the spec holds every limit."""
    from pgflow.spec import load_spec
    return float(load_spec(spec_path).row("ring").raw["max_licon_gap_um"])


def outer_ring_cells(spec_path: Path = SPEC) -> list[str]:
    """Cells whose sign-off also checks the guard ring around the whole cell (the spec's ring row,
    `outer_ring_cells`); a spec without the key names none."""
    from pgflow.spec import load_spec
    return list(load_spec(spec_path).row("ring").raw.get("outer_ring_cells", []))


def check_layout(layout: kdb.Layout, top: str, max_licon_gap: float | None = None,
                 allow_empty: bool = False, spec: Path | None = None, outer: bool = False) -> RingResult:
    """max_licon_gap (um) given, or read from `spec`'s ring row (default SPEC); outer=True also
    checks the guard ring around the whole cell ("core")."""
    res = RingResult()
    if not layout.has_cell(top):
        res.reasons.append(f"top cell {top} not in layout")
        return res
    cell = layout.cell(top)
    dbu = layout.dbu
    reg = {}
    for name, (ln, dt) in L.items():
        li = layout.find_layer(ln, dt)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        reg[name] = r.merged()
    fets = reg["diff"].interacting(reg["poly"]).not_interacting(reg["nwell"])
    caps = reg["capm"]
    objects = [("nfet diffusion", p) for p in fets.each_merged()] + [("capm", p) for p in caps.each_merged()]
    res.checked = {"nfet diffusion": fets.count(), "capm": caps.count()}
    if outer:
        dev = (reg["diff"] + reg["poly"] + reg["capm"] + reg["dnwell"]).bbox()
        if not dev.empty():
            objects.append(("core", kdb.Polygon(dev)))
        res.checked["core"] = 1
    if not objects:
        if allow_empty:
            res.ok = True
        else:
            res.reasons.append("no nfet diffusion and no capm found: nothing was checked")
        return res
    if max_licon_gap is None:
        try:
            max_licon_gap = spec_max_licon_gap(Path(spec) if spec else SPEC)
        except Exception as e:   # no spec, no ring row, no limit: fail closed
            res.reasons.append(f"no licon-gap limit from {spec or SPEC}: {type(e).__name__}: {e}")
            return res
    gap = int(round(max_licon_gap / dbu))
    if gap <= 0 or gap % 2:
        res.reasons.append(f"max_licon_gap {max_licon_gap} um is not a positive even number of "
                           f"database units ({dbu} um): the licon gap cannot be checked exactly")
        return res
    for kind, obj in objects:
        where = f"{kind} at {_where(obj, dbu)}"
        tap_p = _enclosing(reg["tap"], obj)
        if tap_p is None:
            around = [p for p in reg["tap"].each_merged() if p.bbox().contains(obj.bbox().center())]
            if around:
                res.reasons.append(f"{where}: tap ring open (gapped): a tap surrounds it but is not closed")
            else:
                res.reasons.append(f"{where}: guard ring missing (no tap around it)")
            continue
        ring = kdb.Region(tap_p)
        if not (ring - reg["psdm"]).is_empty():
            res.reasons.append(f"{where}: tap ring not fully covered by psdm (not a p-tap ring)")
        if not (ring & reg["nwell"]).is_empty():
            res.reasons.append(f"{where}: tap ring overlaps nwell (not a p-tap ring)")
        licons = reg["licon"] & ring
        if licons.is_empty():
            res.reasons.append(f"{where}: tap ring has no licon")
            continue
        # boxes grow as boxes (sized mode 2 keeps 90-degree corners): a stretch of length s
        # between two licons is covered exactly when s <= gap
        uncovered = ring - licons.sized(gap // 2)
        if not uncovered.is_empty():
            b = uncovered.bbox()
            res.reasons.append(f"{where}: tap ring has a licon-free stretch longer than {max_licon_gap} um "
                               f"near ({b.center().x * dbu:.3f}, {b.center().y * dbu:.3f}) um")
        # li / met1 are judged over the tap ring only (clipped to it): straps or rails joining the
        # ring to other rings do not open it, and an outer ring's metal is not taken for this one
        li_p = _enclosing(reg["li"] & ring, obj)
        if li_p is None:
            res.reasons.append(f"{where}: li ring open or missing over the tap ring")
            continue
        if not (licons - kdb.Region(li_p)).is_empty():
            res.reasons.append(f"{where}: li ring does not cover every licon of the tap ring")
        m1_p = _enclosing(reg["met1"] & ring, obj)
        if m1_p is None:
            res.reasons.append(f"{where}: met1 ring open or missing")
            continue
        if (reg["mcon"] & kdb.Region(li_p) & kdb.Region(m1_p)).is_empty():
            res.reasons.append(f"{where}: met1 ring not connected to the li ring (no mcon)")
    res.ok = not res.reasons
    return res


def check_rings(gds, top: str, **kw) -> RingResult:
    """Read `gds` and check top cell `top`; fails closed on an unreadable file."""
    p = Path(gds)
    if not p.is_file():
        return RingResult(reasons=[f"GDS not found: {p}"])
    layout = kdb.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:
        return RingResult(reasons=[f"cannot read {p}: {e}"])
    return check_layout(layout, top, **kw)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.ringcheck", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--max-licon-gap", type=float, help="um (default: the spec's ring row, max_licon_gap_um)")
    ap.add_argument("--spec", type=Path, help=f"spec whose ring row gives the limit (default {SPEC.relative_to(SPEC.parents[1])})")
    a = ap.parse_args(argv)
    r = check_rings(a.gds, a.top, max_licon_gap=a.max_licon_gap, spec=a.spec)
    print(r.summary())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
