"""Study E: the maps' check points (Rloss 0 and +R of each target) of maps_<cond>.json files -> a points json
for batch.py; with --rmax also each target's C2 max code (the highest Rloss of the line).

    python analysis/redesign/e/points.py OUT.json MAPS.json[:COND] ... [--rmax]
"""
import json
import sys

out = []
rmax = "--rmax" in sys.argv
for arg in [a for a in sys.argv[2:] if not a.startswith("--")]:
    d = json.load(open(arg))
    for cn, cd in d["conditions"].items():
        corner, supply, _ = cn.split()
        cond = f"{corner}/{supply}"
        for t, v in (cd.get("targets") or {}).items():
            if not v:
                continue
            q = v["point"]
            items = [(w, c0["c2"]) for w, c0 in v["check"].items()]
            if rmax:
                items.append(("rmax", v["inv"]["c2_at_r_max"]))
            for w, c2 in items:
                out.append(dict(cond=cond, tgt=t, which=w, band=q["band"], trim=q["trim"], c1=q["c1"], c2=c2))
json.dump(out, open(sys.argv[1], "w"), indent=1)
print(len(out), "points")
