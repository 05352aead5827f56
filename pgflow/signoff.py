"""Sign-off of one cell: both DRC decks, the guard-ring check, LVS and the core area, merged into
build/<cell>/figures.json under "signoff" (and "area_mm2") for the spec checker.

Each gate is the project's own fail-closed runner; a run that did not complete counts as a
failure (DRC: -1 violations is never written: a failed run writes a huge count instead, so the
max-0 row fails).  CLI: `python -m pgflow.signoff CELL` exits 1 when any gate fails.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as kdb

from . import drc, lvs, paths, ringcheck

FAILED_RUN = 10**9   # written as the violation count of a DRC run that did not complete


def area_mm2(gds: Path, top: str) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    box = cell.dbbox()
    return box.width() * box.height() * 1e-6


def merge_figures(figures: Path, update: dict) -> None:
    data = json.loads(figures.read_text()) if figures.is_file() else {}
    for k, v in update.items():
        if isinstance(v, dict) and isinstance(data.get(k), dict):
            data[k].update(v)
        else:
            data[k] = v
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def signoff(cell: str, gds: Path | None = None, figures: Path | None = None) -> tuple[dict, list[str]]:
    b = paths.cell_build(cell)
    gds = Path(gds) if gds else b / f"{cell}.gds"
    figures = Path(figures) if figures else b / "figures.json"
    lines, seconds = [], {}
    t = time.time()
    k = drc.klayout_drc(gds, cell, b / "drc_klayout")
    seconds["drc_klayout"] = time.time() - t
    t = time.time()
    m = drc.magic_drc(gds, cell, b / "drc_magic")
    seconds["drc_magic"] = time.time() - t
    t = time.time()
    r = ringcheck.check_rings(gds, cell)
    seconds["ring"] = time.time() - t
    t = time.time()
    v = lvs.lvs_cell(cell, gds=gds)
    seconds["lvs"] = time.time() - t
    result = {
        "drc_klayout": k.total if k.ran else FAILED_RUN,
        "drc_magic": m.total if m.ran else FAILED_RUN,
        "ring": bool(r.ok),
        "lvs": bool(v.passed),
    }
    lines += [k.summary(), m.summary(), r.summary(), v.summary()]
    update = {"signoff": result, "area_mm2": area_mm2(gds, cell),
              "meta": {"signoff_seconds": seconds}}
    merge_figures(figures, update)
    return update, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--figures", type=Path)
    a = ap.parse_args(argv)
    update, lines = signoff(a.cell, a.gds, a.figures)
    print("\n".join(lines))
    s = update["signoff"]
    print(f"signoff {a.cell}: {json.dumps(s)} area {update['area_mm2']:.4f} mm2")
    ok = s["drc_klayout"] == 0 and s["drc_magic"] == 0 and s["ring"] and s["lvs"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
