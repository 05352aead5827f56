"""Study F part fd: per-target figures of a maps json (any view): floor (inv.r_min), change, trim, C1.
    python analysis/redesign/f/fd_sum.py MAPS.json [MAPS.json ...]
"""
import json
import sys

for p in sys.argv[1:]:
    m = json.load(open(p))
    for k, c in m["conditions"].items():
        print(p.split("/")[-1], k)
        for t, tg in (c.get("targets") or {}).items():
            pt, inv = tg.get("point") or {}, tg.get("inv") or {}
            print(f"  {t:>5} reached {pt.get('reached')} band {pt.get('band')} trim {pt.get('trim', 0) * 1e6:+.2f} uA "
                  f"C1 {pt.get('c1', 0) * 1e12:.3f} pF floor {inv.get('r_min', float('nan')):.1f} ohm "
                  f"high {inv.get('r_max', float('nan')):.1f} change {inv.get('shift_pct', float('nan')):.2f} %")
