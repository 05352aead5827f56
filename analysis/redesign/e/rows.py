"""Study E: one line per variant x condition from the maps' outputs of variant copies (issue-12 rows).

    python analysis/redesign/e/rows.py NAME[,NAME..] [--zeta ROOT]   (ROOT/<name>/summary.json from summary.py)
"""
import glob
import json
import sys
from pathlib import Path

MAIN = Path(__file__).resolve().parents[3]
names = sys.argv[1].split(",")
zroot = sys.argv[sys.argv.index("--zeta") + 1] if "--zeta" in sys.argv else None
print("| variant | condition | Leq min / max nH | floor 39.6 / 60 / 80.8 ohm | top (min over targets) ohm | Leq change % | SRF GHz | Idd mA | port_stable fit / twin | least damped 50-ohm mode MHz / Re p/abs p | rows (floor <= -20, +10, change <= 8 %, Idd <= 4) |")
print("|---|---|---|---|---|---|---|---|---|---|---|")
for n in names:
    b = MAIN / "build" / "study_d" / n / "repo" / "build"
    zs = {}
    if zroot and (Path(zroot) / n / "summary.json").exists():
        zs = json.loads((Path(zroot) / n / "summary.json").read_text())
    for mj in sorted(glob.glob(str(b / "maps_*.json"))):
        d = json.load(open(mj))
        for cn, cd in d["conditions"].items():
            fg = cd.get("figures") or {}
            tg = cd.get("targets") or {}
            fl = []
            tops = []
            for t in ("39.6", "60", "80.8"):
                v = tg.get(t)
                if not v:
                    fl.append(None)
                    continue
                fl.append(v["inv"]["r_min"])
                tops.append(v["inv"]["r_max"])
            g = lambda k: fg.get(k)
            ok = all(x is not None and x <= -20 for x in fl) and tops and min(tops) >= 10 and \
                (g("leq_shift_c2_pct") or 99) <= 8 and (g("idd_mA") or 99) <= 4 and \
                g("leq_min_nH") is not None and g("leq_min_nH") <= 40 and g("leq_max_nH") >= 80
            tag = cn.replace(" V", "").replace(" ", "_").replace(".", "p")
            zz = [v for k, v in zs.items() if k.startswith(tag + "_")]
            z50 = [v["sparse_c50"]["osc"] for v in zz if v.get("sparse_c50", {}).get("osc")]
            zl = max(z50, key=lambda p: p["zeta"]) if z50 else None
            fmt = lambda x, nd=1: "-" if x is None else f"{x:+.{nd}f}"
            print(f"| {n} | {cn} | {g('leq_min_nH') or float('nan'):.2f} / {g('leq_max_nH') or float('nan'):.2f} | "
                  + " / ".join(fmt(x) for x in fl) + f" | {fmt(min(tops) if tops else None)} | {g('leq_shift_c2_pct') or float('nan'):.2f} | "
                  f"{g('srf_GHz') or float('nan'):.2f} | {g('idd_mA') or float('nan'):.2f} | {g('port_stable_fit')} / {g('port_stable_kick')} | "
                  + ("-" if zl is None else f"{zl['f_MHz']:.1f} / {zl['zeta']:+.3f}") + f" | {'yes' if ok else 'no'} |")
