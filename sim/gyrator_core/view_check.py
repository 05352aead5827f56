"""Two views of gyrator_core compared at FIXED codes: Leq and Rloss at 100 MHz and the SRF.

    PYTHONPATH=. .venv/bin/python sim/gyrator_core/view_check.py --view sch_par=PATH --ref pex_rc=PATH
        [--maps build/gyrator_core/maps.json] [--condition tt/1.8] [--out build/gyrator_core/view_check.json]

The codes: the schematic maps' target points of the condition (maps.json: the 40 / 60 / 80 nH points at
Rloss 0, each with its band, trim, C1 and C2), the same code on both netlists, so that the figures
differ only by what the netlists differ in.  Each view runs the maps' own wideband bench (maps.py
Condition.step_wide: Zin 10 kHz-10 GHz, Leq and Rloss at f0, the SRF refined in a dense sweep), from
its own operating-point seed at the point's band and trim (Condition.prepare), one run folder per view
and point.  Used to check the parasitic-annotated schematic (sch_par, pgflow/schpar.py) against the R+C
extraction it was reduced from (the tolerance: TOL below, tests/test_schpar.py).

Exit 0 with the table and the JSON written; 1 when a figure is missing on either view or outside TOL;
2 on an input error.
"""
from __future__ import annotations

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
import dut as D  # noqa: E402
import maps as MP  # noqa: E402

from pgflow import ngspice  # noqa: E402

OUT = D.BUILD / D.CELL / "view_check.json"
MAX_WORKERS = 2           # views run at a time (CI's two cores)
RUN_ROOT = D.BUILD / D.CELL / "view_check"
#: agreement a reduced view must reach against the view it was reduced from, per figure:
#: Leq relative, Rloss absolute + relative, SRF relative.  Why these: the reduction lumps each net's
#: resistance among its device terminals and puts its capacitance on one node of it; on the first
#: layout that is what separates the two (pgflow/schpar.py); a factor of two, a sign, or a missing
#: net's resistance (4-10 ohm at a common-gate source moves Rloss by 8-20 ohm) is far outside
TOL = dict(leq_rel=0.03, rloss_abs_ohm=2.0, rloss_rel=0.05, srf_rel=0.03)


def points(maps_path: Path, corner: str, supply: str) -> list[dict]:
    m = json.loads(Path(maps_path).read_text())
    try:
        tg = m["conditions"][f"{corner} {supply} V"]["targets"]
    except KeyError as e:
        raise MP.InputError(f"{maps_path}: no condition {corner} {supply} V") from e
    out = []
    for k, t in sorted(tg.items(), key=lambda kv: float(kv[0])):
        p = t.get("point") or {}
        if not p.get("reached"):
            raise MP.InputError(f"{maps_path}: the {k} nH point of {corner} {supply} V was not reached")
        out.append(dict(target=float(k), band=int(p["band"]), trim=float(p["trim"]), c1=float(p["c1"]),
                        c2=float(p["c2_0"])))
    if len(out) < 3:
        raise MP.InputError(f"{maps_path}: {len(out)} target points at {corner} {supply} V, expected 3")
    return out


def run_view(name: str, netlist: Path, pts: list[dict], corner: str, supply: str, root: Path) -> list[dict]:
    spec = D.load_spec()
    dut = D.load(netlist)
    codes, _ = MP.codes_of(dut)
    cond = MP.Condition(corner, supply, spec=spec, netlist=netlist, codes=codes, root=root / name,
                        warm={"view": name})
    out = []
    for i, p in enumerate(pts):
        cond.prepare(band=p["band"], trim=p["trim"], tag=f"op{i}")
        c1, c2, trim = MP.snap([p["c1"], p["c2"], p["trim"]])
        w = cond.step_wide([(p["target"], "0", p["band"], trim, c1, c2)], tag=f"wide{i}")[0]
        out.append(dict(leq_nH=w["leq_nH"], rloss_ohm=w["rloss_ohm"],
                        srf_GHz=None if w.get("srf_hz") is None else w["srf_hz"] / 1e9, idd_mA=w["idd_mA"]))
    return out


def compare(view: list[dict], ref: list[dict], tol: dict = TOL) -> list[str]:
    """The misses of `view` against `ref`, point by point (empty: agree)."""
    bad = []
    if len(view) != len(ref):
        return [f"{len(view)} points against {len(ref)}"]
    for i, (a, b) in enumerate(zip(view, ref)):
        miss = [k for k in ("leq_nH", "rloss_ohm", "srf_GHz")
                if not all(isinstance(x.get(k), (int, float)) and math.isfinite(x[k]) for x in (a, b))]
        if miss:
            bad += [f"point {i}: {k} missing or not finite ({a.get(k)} / {b.get(k)})" for k in miss]
            continue
        if abs(a["leq_nH"] - b["leq_nH"]) > tol["leq_rel"] * abs(b["leq_nH"]):
            bad.append(f"point {i}: Leq {a['leq_nH']:.2f} against {b['leq_nH']:.2f} nH")
        if abs(a["rloss_ohm"] - b["rloss_ohm"]) > tol["rloss_abs_ohm"] + tol["rloss_rel"] * abs(b["rloss_ohm"]):
            bad.append(f"point {i}: Rloss {a['rloss_ohm']:.2f} against {b['rloss_ohm']:.2f} ohm")
        if abs(a["srf_GHz"] - b["srf_GHz"]) > tol["srf_rel"] * abs(b["srf_GHz"]):
            bad.append(f"point {i}: SRF {a['srf_GHz']:.3f} against {b['srf_GHz']:.3f} GHz")
    return bad


def _pair(s: str) -> tuple[str, Path]:
    name, _, path = s.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=PATH, got {s!r}")
    return name, Path(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", type=_pair, required=True, help="NAME=PATH of the view checked")
    ap.add_argument("--ref", type=_pair, required=True, help="NAME=PATH of the reference view")
    ap.add_argument("--also", type=_pair, action="append", default=[], help="NAME=PATH printed beside")
    ap.add_argument("--maps", type=Path, default=MP.MAPS_JSON)
    ap.add_argument("--condition", default="tt/1.8")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--run-root", type=Path, default=RUN_ROOT)
    a = ap.parse_args(argv)
    corner, _, supply = a.condition.partition("/")
    try:
        pts = points(a.maps, corner, supply)
    except (MP.InputError, OSError, ValueError, KeyError, json.JSONDecodeError) as e:
        print(f"view_check: input: {e}", file=sys.stderr)
        return 2
    res = {}
    views = [a.view, a.ref, *a.also]
    try:
        # the views side by side (each its own ngspice runs, one thread each): the R+C view's three
        # points take about twice the annotated view's
        with ThreadPoolExecutor(max_workers=max(1, min(MAX_WORKERS, len(views)))) as ex:
            futs = {name: ex.submit(run_view, name, path, pts, corner, supply, a.run_root) for name, path in views}
            res = {name: f.result() for name, f in futs.items()}
    except (D.DutError, MP.InputError) as e:
        print(f"view_check: input: {e}", file=sys.stderr)
        return 2
    except ngspice.NgspiceError as e:
        print(f"view_check: ngspice: {e}", file=sys.stderr)
        return 1
    bad = compare(res[a.view[0]], res[a.ref[0]])
    names = [a.view[0], a.ref[0], *(n for n, _ in a.also)]
    print(f"view_check {corner} {supply} V, codes of {a.maps}:")
    print("| target nH | code | " + " | ".join(f"{n} Leq nH / Rloss ohm / SRF GHz" for n in names) + " |")
    print("|---|---|" + "---|" * len(names))
    for i, p in enumerate(pts):
        cells = []
        for n in names:
            r = res[n][i]
            srf = "-" if r["srf_GHz"] is None else f"{r['srf_GHz']:.3f}"
            cells.append(f"{r['leq_nH']:.2f} / {r['rloss_ohm']:+.2f} / {srf}")
        print(f"| {p['target']:g} | band {p['band']}, trim {p['trim'] * 1e6:+.1f} uA, C1 {p['c1'] * 1e12:.3f} pF, "
              f"C2 {p['c2'] * 1e15:.1f} fF | " + " | ".join(cells) + " |")
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(dict(condition=a.condition, maps=str(a.maps), points=pts, tol=TOL,
                                     views={n: str(p) for n, p in [a.view, a.ref, *a.also]},
                                     results=res, misses=bad), indent=1) + "\n")
    print("agree within " + ", ".join(f"{k} {v:g}" for k, v in TOL.items()) if not bad else
          "DISAGREE: " + "; ".join(bad))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
