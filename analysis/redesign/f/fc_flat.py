"""fc study: the maps' flat lines (trim per C1 where Leq is flat over the C2 span), the chosen points and
the margin rounds of one maps json.   python analysis/redesign/f/fc_flat.py MAPS.json"""
import json
import sys

d = json.load(open(sys.argv[1]))
for cn, c in d["conditions"].items():
    print(cn, "seed", c.get("seed"))
    if "error" in c:
        print("  error", c["error"][:200])
        continue
    for band, fl in (c.get("flat_lines") or {}).items():
        for c1, v in sorted(fl.items(), key=lambda kv: float(kv[0])):
            print(f"  flat b{band} C1 {float(c1)*1e12:6.3f} pF trim {v['trim']*1e6:+7.2f} uA  C2 {v['c2_lo']*1e12:.3f}/{v['c2_0']*1e12:.3f}/{v['c2_hi']*1e12:.3f} pF  L {v['l_lo']:.1f}/{v['l0']:.1f}/{v['l_hi']:.1f}")
    for r in c.get("rounds") or []:
        for tg, m in (r.get("margin") or {}).items():
            sc = m.get("scan") or []
            print(f"  margin {tg}: trim {m.get('trim')}, scan {[(round(a*1e6,1), round(b,1)) for a,b in sc[:6]]} .. {[(round(a*1e6,1), round(b,1)) for a,b in sc[-2:]]} ({len(sc)} steps)")
    for tg, t in (c.get("targets") or {}).items():
        p = t.get("point") or {}
        print(f"  target {tg}: reached {p.get('reached')} trim {p.get('trim', 0)*1e6:+.2f} C1 {p.get('c1', 0)*1e12:.3f} round {t.get('round')}")
