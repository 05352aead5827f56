"""Sign-off of one cell: both DRC decks, the guard-ring check, LVS and the core area, merged into
build/<cell>/figures.json under "signoff" (and "area_mm2") for the spec checker.

The area is the KLayout bounding box of the top cell read back from the GDS, checked against an
independent figure: the outline the layout generator derived from its own placement
(layout.json beside the GDS, written by layout/<cell>.py).  They must agree to one
database unit (both sit on the 5 nm grid); a mismatch, or a missing layout.json, fails the
sign-off ("area_outline": false) -- a stray shape outside the placement, or a wrong area figure.

Each gate is the project's own fail-closed runner; a run that did not complete counts as a
failure (DRC: -1 violations is never written: a failed run writes a huge count instead, so the
max-0 row fails).  CLI: `python -m pgflow.signoff CELL [--spec S]` exits 1 when any gate fails.

Everything is the named cell's: build/CELL/CELL.gds (top CELL), xschem/CELL.sch for LVS,
build/CELL/figures.json.  The guard-ring licon-gap limit comes from the `ring` row of the spec
(default spec/CELL.yaml); a cell without a spec of its own (the test cell gyrator_core_v1) names
the spec whose limit it is held to with --spec, and with neither the ring gate fails closed.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import drc, lvs, paths, ringcheck

FAILED_RUN = 10**9   # written as the violation count of a DRC run that did not complete


OUTLINE_JSON = "layout.json"   # the generator's outline, beside the GDS (layout/<cell>.py)


def _bbox_um(gds: Path, top: str) -> kdb.DBox:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    return cell.dbbox()


@dataclass
class AreaCheck:
    ok: bool = False
    area_mm2: float | None = None           # KLayout bounding box of the top cell (the signoff figure)
    outline_mm2: float | None = None        # the generator's outline
    reason: str = ""

    def summary(self) -> str:
        a = f"{self.area_mm2:.6f}" if self.area_mm2 is not None else "?"
        o = f"{self.outline_mm2:.6f}" if self.outline_mm2 is not None else "?"
        state = "PASS" if self.ok else f"FAIL: {self.reason}"
        return f"area: {state} (KLayout bbox {a} mm2, generator outline {o} mm2)"


def area_check(gds: Path, top: str, outline_json: Path | None = None) -> AreaCheck:
    """KLayout bounding box of `top` in `gds` against the generator's outline (layout.json)."""
    gds = Path(gds)
    res = AreaCheck()
    try:
        bb = _bbox_um(gds, top)
    except (RuntimeError, ValueError) as e:
        res.reason = f"cannot read the layout: {e}"
        return res
    if bb.empty():
        res.reason = f"top cell {top} is empty"
        return res
    res.area_mm2 = bb.width() * bb.height() * 1e-6
    oj = Path(outline_json) if outline_json else gds.parent / OUTLINE_JSON
    try:
        data = json.loads(oj.read_text())
        x0, y0, x1, y1 = (float(v) for v in data["outline_um"])
        tol = float(data["dbu_um"])
        o_top, o_gds = data["top"], data["gds"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        res.reason = f"no usable generator outline {oj}: {type(e).__name__}: {e}"
        return res
    res.outline_mm2 = (x1 - x0) * (y1 - y0) * 1e-6
    if (o_top, o_gds) != (top, gds.name):
        res.reason = f"{oj.name} is the outline of {o_gds} / {o_top}, not of {gds.name} / {top}"
        return res
    off = {name: round(got - want, 6) for name, got, want in
           (("left", bb.left, x0), ("bottom", bb.bottom, y0), ("right", bb.right, x1), ("top", bb.top, y1))
           if abs(got - want) > tol / 2}
    if off:
        res.reason = ("GDS bounding box differs from the generator's outline "
                      + ", ".join(f"{k} by {v:+.3f} um" for k, v in off.items()))
        return res
    res.ok = True
    return res


def merge_figures(figures: Path, update: dict) -> None:
    data = json.loads(figures.read_text()) if figures.is_file() else {}
    for k, v in update.items():
        if isinstance(v, dict) and isinstance(data.get(k), dict):
            data[k].update(v)
        else:
            data[k] = v
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def spec_for(cell: str, spec: Path | None = None) -> Path:
    """The spec whose ring row limits `cell`: `spec` if given, else spec/<cell>.yaml (which may
    not exist: the ring gate then fails closed, it never falls back to another cell's spec)."""
    return Path(spec) if spec else paths.REPO / "spec" / f"{cell}.yaml"


def signoff(cell: str, gds: Path | None = None, figures: Path | None = None,
            spec: Path | None = None) -> tuple[dict, list[str]]:
    b = paths.cell_build(cell)
    gds = Path(gds) if gds else b / f"{cell}.gds"
    figures = Path(figures) if figures else b / "figures.json"
    spec = spec_for(cell, spec)
    lines, seconds = [], {}
    t = time.time()
    k = drc.klayout_drc(gds, cell, b / "drc_klayout")
    seconds["drc_klayout"] = time.time() - t
    t = time.time()
    m = drc.magic_drc(gds, cell, b / "drc_magic")
    seconds["drc_magic"] = time.time() - t
    t = time.time()
    if spec.is_file():
        r = ringcheck.check_rings(gds, cell, spec=spec, outer=cell in ringcheck.outer_ring_cells(spec))
    else:
        r = ringcheck.RingResult(reasons=[f"no spec {spec} for the ring row's licon-gap limit "
                                          f"(give --spec, the spec whose limit {cell} is held to)"])
    seconds["ring"] = time.time() - t
    t = time.time()
    v = lvs.lvs_cell(cell, gds=gds)
    seconds["lvs"] = time.time() - t
    a = area_check(gds, cell)
    result = {
        "drc_klayout": k.total if k.ran else FAILED_RUN,
        "drc_magic": m.total if m.ran else FAILED_RUN,
        "ring": bool(r.ok),
        "lvs": bool(v.passed),
        "area_outline": bool(a.ok),
    }
    lines += [k.summary(), m.summary(), r.summary(), v.summary(), a.summary()]
    update = {"signoff": result, "meta": {"signoff_seconds": seconds, "signoff_spec": str(spec)}}
    if a.area_mm2 is not None:
        update["area_mm2"] = a.area_mm2
    merge_figures(figures, update)
    return update, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--figures", type=Path)
    ap.add_argument("--spec", type=Path, help="spec whose ring row gives the licon-gap limit (default spec/CELL.yaml)")
    a = ap.parse_args(argv)
    update, lines = signoff(a.cell, a.gds, a.figures, a.spec)
    print("\n".join(lines))
    s = update["signoff"]
    print(f"signoff {a.cell}: {json.dumps(s)} area {update.get('area_mm2', float('nan')):.4f} mm2")
    ok = s["drc_klayout"] == 0 and s["drc_magic"] == 0 and s["ring"] and s["lvs"] and s["area_outline"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
