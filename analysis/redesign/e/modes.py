"""Study E: the 50-ohm mode (least damped oscillating pole of 1/(Z+50), Sparse data) per variant, condition,
target and code (R0, +10, C2 max) from zeta.sh's summary.json files.

    python analysis/redesign/e/modes.py ROOT NAME[,NAME..] [--conds ss_1p62,ff_1p8]
"""
import json
import sys
from pathlib import Path

root = Path(sys.argv[1])
names = sys.argv[2].split(",")
conds = sys.argv[sys.argv.index("--conds") + 1].split(",") if "--conds" in sys.argv else None
print("| variant | condition | 39.6 nH: R0 / +10 / C2 max | 60 nH | 80.8 nH | least | open port: least damped mode below 100 MHz |")
print("|---|---|---|---|---|---|---|")
for n in names:
    p = root / n / "summary.json"
    if not p.exists():
        continue
    s = json.loads(p.read_text())
    cs = sorted({k.rsplit("_", 2)[0] for k in s})
    for c in cs:
        if conds and c not in conds:
            continue
        cells, zs, op = [], [], []
        for t in ("39.6", "60", "80.8"):
            parts = []
            for w in ("0", "hi", "rmax"):
                r = s.get(f"{c}_{t}_{w}", {})
                o = (r.get("sparse_c50") or {}).get("osc")
                parts.append("-" if not o else f"{o['f_MHz']:.1f} {o['zeta']:+.3f}")
                if o:
                    zs.append(o["zeta"])
                oo = (r.get("sparse_copen") or {}).get("osc")
            cells.append(" / ".join(parts))
        print(f"| {n} | {c} | " + " | ".join(cells) + f" | {max(zs):+.3f} |" if zs else "- |")
