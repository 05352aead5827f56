"""Quick look at a netlist's Zin at f0 over trim x C2 at one C1 (design exploration; not a flow step).

    PYTHONPATH=. .venv/bin/python analysis/parasitics/probe.py NETLIST --cond ff/1.8 --band 1 --c1 3e-12
        [--trims -140,-100,...] [--c2s 0.04e-12,...] [--root build/dev/probe]

Prints, per trim: Rloss and Leq at each C2, and where Rloss crosses 0 (C2, Leq) and the Leq change over
the C2 span of -10..+10 ohm when both ends are inside the grid (the rows' flat-line figures).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO)); sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
import dut as D  # noqa: E402
import maps as MP  # noqa: E402


def crossing(c2, r, l, target):
    for i in range(len(c2) - 1):
        if (r[i] - target) * (r[i + 1] - target) <= 0 and r[i] != r[i + 1]:
            t = (target - r[i]) / (r[i + 1] - r[i])
            return c2[i] + t * (c2[i + 1] - c2[i]), l[i] + t * (l[i + 1] - l[i])
    return None


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("--cond", default="tt/1.8")
    ap.add_argument("--band", type=int, default=1)
    ap.add_argument("--c1", type=float, action="append")
    ap.add_argument("--trims", default="-140,-100,-60,-30,0,30,60,80")
    ap.add_argument("--c2s", default=",".join(f"{x:.4g}" for x in np.geomspace(0.03e-12, 2.5e-12, 17)))
    ap.add_argument("--root", default=str(REPO / "build" / "dev" / "probe"))
    ap.add_argument("--curve", action="store_true", help="print R and L at every C2")
    ap.add_argument("--seed-trim", type=float, default=0.0, help="uA: the fresh operating point's trim")
    a = ap.parse_args(argv)
    corner, _, supply = a.cond.partition("/")
    spec = D.load_spec()
    dut = D.load(a.netlist)
    codes, _ = MP.codes_of(dut)
    cond = MP.Condition(corner, supply, spec=spec, netlist=Path(a.netlist), codes=codes, root=Path(a.root))
    trims = [float(x) * 1e-6 for x in a.trims.split(",")]
    c2s = [float(x) for x in a.c2s.split(",")]
    cond.prepare(band=a.band, trim=a.seed_trim * 1e-6, tag="op_probe")
    print(f"seed: band {a.band}, trim {a.seed_trim:+.1f} uA, Idd {cond.op['idd_mA']:.3f} mA")
    if len(trims) > 1:
        cond.prepare(band=a.band, trim=trims[len(trims) // 2], tag="op_probe2")
    for c1 in (a.c1 or [2e-12]):
        lines = [(a.band, t, c1, c2s) for t in trims]
        res, idd = cond.zin_lines(lines, f"probe_{a.band}_{c1:.3g}")
        print(f"== {a.cond} band {a.band} C1 {c1 * 1e12:.3f} pF")
        for k, t in enumerate(trims):
            c2, r, l = res[k]
            z0 = crossing(c2, r, l, 0.0)
            lo, hi = crossing(c2, r, l, -10.0), crossing(c2, r, l, 10.0)
            ch = (max(lo[1], hi[1], z0[1]) - min(lo[1], hi[1], z0[1])) / z0[1] * 100 if (z0 and lo and hi) else None
            print(f"trim {t * 1e6:+6.1f} uA Idd {idd[(a.band, t)]:.2f} mA  R {r.min():+7.1f}..{r.max():+7.1f}  L {l.min():6.1f}..{l.max():6.1f}"
                  + (f"  R0 @ C2 {z0[0] * 1e15:6.1f} fF L {z0[1]:6.1f}" if z0 else "  R0 -")
                  + (f"  chg {ch:5.1f} %" if ch is not None else ""))
            if a.curve:
                print("    " + " ".join(f"{x * 1e15:.0f}:{rr:+.1f}/{ll:.1f}" for x, rr, ll in zip(c2, r, l)))


if __name__ == "__main__":
    main()
