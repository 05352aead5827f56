"""Study D: what a view can reach per target Leq at one condition (exploration, not a flow step).

    PYTHONPATH=. .venv/bin/python analysis/redesign/d/reach.py NETLIST --cond ff/1.8 [--bands 1,2]
        [--trim-step 10] [--c1s 1.2e-12,...] [--max-change 8] [--root DIR]

One ngspice process per band maps Zin at f0 over trim x C1 x C2 (the codes' ranges of the design
yaml; C2 from c2_min to c2_max, 17 points); per (band, trim, C1) line: Rloss 0 (C2, Leq), the span
ends -10 / +10 ohm, the Leq change over them, the floor (Rloss at c2_min) and Rloss at c2_max.
Per target Leq (39.6, 60, 80.8 nH): among the lines whose Leq change <= --max-change, the ones that
bracket the target in C1 at the same band and trim give interpolated points; the point with the
deepest floor is printed (band, trim, C1, floor, change, C2 of Rloss 0), and the best floor with no
change limit beside it.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(REPO)); sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
sys.path.insert(0, str(REPO / "analysis" / "parasitics"))
import dut as D  # noqa: E402
import maps as MP  # noqa: E402
from probe import crossing  # noqa: E402

TARGETS = (39.6, 60.0, 80.8)


def line(c2, r, l):
    z0 = crossing(c2, r, l, 0.0)
    lo, hi = crossing(c2, r, l, -10.0), crossing(c2, r, l, 10.0)
    if not z0:
        return None
    ch = None
    if lo and hi:
        ls = (lo[1], z0[1], hi[1])
        ch = (max(ls) - min(ls)) / z0[1] * 100
    return dict(l0=z0[1], c2_0=z0[0], change=ch, floor=float(r[0]), top=float(r[-1]), span=bool(lo and hi))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("--cond", default="tt/1.8")
    ap.add_argument("--bands", default="1,2")
    ap.add_argument("--trim-step", type=float, default=10.0)
    ap.add_argument("--c1s", default="")
    ap.add_argument("--max-change", type=float, default=8.0)
    ap.add_argument("--seed-trim", type=float, default=0.0)
    ap.add_argument("--root", default=str(REPO / "build" / "dev" / "reach"))
    ap.add_argument("--table", action="store_true", help="per band and C1: the flattest line with the span")
    a = ap.parse_args(argv)
    corner, _, supply = a.cond.partition("/")
    spec = D.load_spec()
    dut = D.load(a.netlist)
    codes, _ = MP.codes_of(dut)
    trims = list(np.arange(codes["trim_min"], codes["trim_max"] + 1e-9, a.trim_step * 1e-6))
    c1s = [float(x) for x in a.c1s.split(",")] if a.c1s else list(np.geomspace(codes["c1_min"] * 1.5, codes["c1_max"], 10))
    c2s = list(np.geomspace(codes["c2_min"], codes["c2_max"], 17))
    cond = MP.Condition(corner, supply, spec=spec, netlist=Path(a.netlist), codes=codes,
                        root=Path(a.root) / a.cond.replace("/", "_"))
    rows = []
    for band in [int(b) for b in a.bands.split(",")]:
        cond.prepare(band=band, trim=a.seed_trim * 1e-6, tag=f"op_b{band}")
        idd0 = cond.op["idd_mA"]
        lines = [(band, t, c1, c2s) for t in trims for c1 in c1s]
        res, idd = cond.zin_lines(lines, f"map_b{band}")
        for k, (b, t, c1, _) in enumerate(lines):
            c2, r, l = res[k]
            f = line(c2, r, l)
            rows.append(dict(band=b, trim=t, c1=c1, f=f, idd=idd[(b, t)]))
        print(f"band {band}: seed Idd {idd0:.2f} mA, Idd {min(idd.values()):.2f}..{max(idd.values()):.2f} mA")
    print(f"== {a.netlist} {a.cond}")
    if a.table:
        for band in sorted({r["band"] for r in rows}):
            for c1 in c1s:
                ls = [r for r in rows if r["band"] == band and r["c1"] == c1 and r["f"]]
                sp = [r for r in ls if r["f"]["span"]]
                if sp:
                    r = min(sp, key=lambda r: r["f"]["change"])
                    print(f"  band {band} C1 {c1 * 1e12:5.2f} pF: flattest with span: trim {r['trim'] * 1e6:+5.0f} L0 {r['f']['l0']:6.1f}"
                          f" change {r['f']['change']:5.1f} % floor {r['f']['floor']:+6.1f}; lines with R0 {len(ls)}, with span {len(sp)}")
                elif ls:
                    r = min(ls, key=lambda r: r["f"]["floor"])
                    print(f"  band {band} C1 {c1 * 1e12:5.2f} pF: no span; deepest floor {r['f']['floor']:+6.1f} at trim {r['trim'] * 1e6:+5.0f} L0 {r['f']['l0']:6.1f}")
    for tgt in TARGETS:
        best = {True: None, False: None}
        for band in {r["band"] for r in rows}:
            for t in trims:
                ls = [r for r in rows if r["band"] == band and r["trim"] == t and r["f"] and r["f"]["span"]]
                ls.sort(key=lambda r: r["c1"])
                for r0, r1 in zip(ls, ls[1:]):
                    a0, a1 = r0["f"]["l0"], r1["f"]["l0"]
                    if (a0 - tgt) * (a1 - tgt) > 0 or a0 == a1:
                        continue
                    u = (tgt - a0) / (a1 - a0)
                    pt = dict(band=band, trim=t, c1=r0["c1"] + u * (r1["c1"] - r0["c1"]),
                              **{k: r0["f"][k] + u * (r1["f"][k] - r0["f"][k]) for k in ("floor", "change", "c2_0", "top")})
                    for lim in (True, False):
                        if lim and pt["change"] > a.max_change:
                            continue
                        if best[lim] is None or pt["floor"] < best[lim]["floor"]:
                            best[lim] = pt
        txt = []
        for lim, label in ((True, f"change <= {a.max_change:g} %"), (False, "any change")):
            p = best[lim]
            txt.append(f"{label}: " + ("none" if p is None else
                       f"floor {p['floor']:+.1f} (top {p['top']:+.1f}) band {p['band']} trim {p['trim'] * 1e6:+.0f} uA "
                       f"C1 {p['c1'] * 1e12:.2f} pF C2(R0) {p['c2_0'] * 1e15:.0f} fF change {p['change']:.1f} %"))
        print(f"{tgt:5.1f} nH | " + " | ".join(txt))


if __name__ == "__main__":
    main()
