"""fc study: one line per fixed-code ac run (build/study_d/fc_fixed/<NAME>_<TAG>/ana_ac.json): the fit verdict
(tol 1e-9) open and into 50 ohm, and the least damped kept pole between 1 and 100 MHz (f, zeta = Re p / |p|).

    python analysis/redesign/f/fc_fixsum.py [DIR ...]
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3] / "build" / "study_d" / "fc_fixed"
dirs = [Path(x) for x in sys.argv[1:]] or sorted(ROOT.glob("*_*"))
print("| run | open: stable, least damped pole 1-100 MHz | 50 ohm (1/(Z+50)): stable, least damped pole |")
print("|---|---|---|")
for d in dirs:
    f = d / "ana_ac.json"
    if not f.exists():
        print(f"| {d.name} | (no result) | |")
        continue
    r = json.loads(f.read_text())
    cells = []
    for key in ("open Z (current) 1e-09", "50: 1/(Z+50) from current Z 1e-09"):
        v = r.get(key)
        if not v:
            cells.append("no fit")
            continue
        ps = [p for p in v["poles"] if p["kept"] and 1 <= p["f_MHz"] <= 100]
        p = max(ps, key=lambda p: p["zeta"]) if ps else None
        cells.append(f"{'yes' if v['stable'] else 'NO'}, " + (f"{p['f_MHz']:.2f} MHz zeta {p['zeta']:+.3f}" if p else "none"))
    print(f"| {d.name} | {cells[0]} | {cells[1]} |")
