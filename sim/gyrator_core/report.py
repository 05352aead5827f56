"""The spine's summary: post-layout (pex) and schematic figures beside the hand prediction, per
corner and supply, written to build/gyrator_core/summary.md and printed.

Hand predictions come from analysis/sizing.py per corner (tt, ss, ff; run here into
build/gyrator_core/hand_<corner>.json); the figures from build/gyrator_core/figures.json.
"""
from __future__ import annotations

import json
import math
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "gyrator_core"
KEYS = (("leq_100M_nH", "Leq nH"), ("rloss_100M_ohm", "Rloss ohm"), ("srf_GHz", "SRF GHz"), ("idd_mA", "Idd mA"))


def hand(corner: str) -> dict:
    out = BUILD / f"hand_{corner}.json"
    subprocess.run([sys.executable, str(REPO / "analysis" / "sizing.py"), "--corner", corner,
                    "--json", str(out), "--report", "-"], check=True, capture_output=True, cwd=REPO)
    return json.loads(out.read_text())


def fmt(x) -> str:
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f"{x:.3g}"


def main() -> int:
    figs = json.loads((BUILD / "figures.json").read_text())
    lines = ["| corner | VDD | " + " | ".join(f"{t} hand / sch / pex" for _, t in KEYS) + " |",
             "|---|---|" + "---|" * len(KEYS)]
    for c in ("tt", "ss", "ff"):
        h = hand(c)
        for v in ("1.8", "1.62"):
            cells = []
            for k, _ in KEYS:
                hv = h.get(k)
                if k == "idd_mA" and isinstance(h.get("per_vdd"), dict):
                    hv = (h["per_vdd"].get(v) or {}).get("idd_mA", hv)
                s = figs.get("schematic", {}).get(c, {}).get(v, {}).get(k)
                p = figs.get("pex_rc", {}).get(c, {}).get(v, {}).get(k)
                cells.append(f"{fmt(hv)} / {fmt(s)} / {fmt(p)}")
            lines.append(f"| {c} | {v} | " + " | ".join(cells) + " |")
    so = figs.get("signoff", {})
    lines += ["", f"sign-off: DRC KLayout {so.get('drc_klayout')}, DRC Magic {so.get('drc_magic')}, "
              f"LVS {so.get('lvs')}, guard rings {so.get('ring')}; area {fmt(figs.get('area_mm2'))} mm2",
              "hand: eqs. 4-5 (K = 1) and Cgg at the port from analysis/sizing.py; the hand Rloss is eq. 5 "
              "with K = 1, which the bulk port does not follow (build/gyrator_core/k_fit.json)."]
    text = "\n".join(lines) + "\n"
    (BUILD / "summary.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
