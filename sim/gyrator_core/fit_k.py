"""Fit eq. 5's K on the transistor core: Rloss and Leq at 100 MHz for C2 at 0.5x, 1x, 2x, 4x its
fixed-code value (schematic netlist, tt, 1.8 V, the zin_ac bench), against the hand term
T(C2) = (C1/C2) gm5 (gm3 - gm2) / (2 gm2 gm3 gm4) with the gm of analysis/sizing.py.

K = least-squares slope of Rloss over T.  Eq. 5 says K in 0.3..0.4 for the MESFET original; the
bulk sky130 port loses the C2 -> Rloss lever (analysis/README.md), which shows as K near 0 while
Leq moves with C2.  Writes build/gyrator_core/k_fit.json; prints the table.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(HERE))

import benches as B  # noqa: E402
from pgflow import ngspice  # noqa: E402

BUILD = REPO / "build" / "gyrator_core"
SCALES = (0.5, 1.0, 2.0, 4.0)


def c2_netlist(src: Path, scale: float, out: Path) -> float:
    """Copy of the netlist with XC2's W, L scaled so its area scales by `scale`; returns C2 (F)."""
    text = src.read_text()
    m = re.search(r"^(XC2 .*?)W=([\d.]+) L=([\d.]+)", text, re.M)
    if not m:
        raise B.BenchError(f"no XC2 W= L= line in {src}")
    w = float(m.group(2))
    s = round((w + 0.15) * scale**0.5 - 0.15, 3)
    text = text[:m.start(2)] + f"{s}" + text[m.end(2):m.start(3)] + f"{s}" + text[m.end(3):]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 2e-15 * (s + 0.15) ** 2   # kit MiM density (sizing.py uses area + perimeter)


def main() -> int:
    spec, design = B.load_inputs()
    hand = json.loads((BUILD / "hand_predictions.json").read_text())
    gm = {int(k[1:]) if str(k).startswith("M") else int(k): v * 1e-3
          for k, v in hand["gm_mS"].items()} if isinstance(hand["gm_mS"], dict) else None
    if gm is None:
        raise SystemExit("hand_predictions.json: gm_mS must map device -> mS (run analysis/sizing.py)")
    c1 = hand["caps_fF"]["C1"] * 1e-15
    src = BUILD / "gyrator_core.sch.spice"
    rows, jobs = [], []
    for s in SCALES:
        net = BUILD / "k_fit" / f"c2x{s}" / "gyrator_core.sch.spice"
        c2 = c2_netlist(src, s, net)
        deck = B.render_bench("zin_ac", spec=spec, design=design, corner="tt", supply="1.8",
                              netlist_path=net)
        jobs.append((deck, BUILD / "k_fit" / f"c2x{s}" / "run", "zin_ac"))
        rows.append({"scale": s, "c2_fF": c2 * 1e15})
    results = ngspice.run_many(jobs, **B.run_kwargs("zin_ac"))
    f0 = B.f0_hz(spec)
    for row, res in zip(rows, results):
        fig = B.evaluate("zin_ac", res, spec)
        row.update(leq_nH=fig["leq_100M_nH"], rloss_ohm=fig["rloss_100M_ohm"])
        g2, g3, g4, g5 = gm[2], gm[3], gm[4], gm[5]
        row["term_ohm"] = c1 / (row["c2_fF"] * 1e-15) * g5 * (g3 - g2) / (2 * g2 * g3 * g4)
    t = np.array([r["term_ohm"] for r in rows])
    r = np.array([r["rloss_ohm"] for r in rows])
    k, r0 = np.polyfit(t, r, 1)
    leq = np.array([r_["leq_nH"] for r_ in rows])
    out = {"rows": rows, "K": float(k), "R0_fit_ohm": float(r0),
           "leq_shift_pct": float((leq.max() - leq.min()) / leq.mean() * 100), "f0_Hz": f0}
    (BUILD / "k_fit.json").write_text(json.dumps(out, indent=1) + "\n")
    for row in rows:
        print(f"C2 {row['c2_fF']:7.1f} fF  T {row['term_ohm']:9.1f} ohm  Rloss {row['rloss_ohm']:8.2f} ohm  "
              f"Leq {row['leq_nH']:7.2f} nH")
    print(f"K = {k:.4f} (eq. 5 with R0 fitted {r0:.1f} ohm); Leq moves {out['leq_shift_pct']:.1f} % over the C2 sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
