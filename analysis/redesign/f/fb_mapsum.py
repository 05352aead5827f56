"""Study F (fb): summary of maps runs of the fb copy (maps.json): the figures, each target's final code,
and the stability-aware trim's steps (maps.json conditions/<cond>/stab, fb_rule.diff).

    python analysis/redesign/f/fb_mapsum.py build/fb/maps_<tag>_<cond>.json [...]
"""
import json
import sys


def main():
    for fn in sys.argv[1:]:
        d = json.load(open(fn))
        for cond, r in d["conditions"].items():
            print(f"\n== {fn} {cond}")
            if "error" in r:
                print("  FAILED:", r["error"])
                continue
            f = r["figures"]
            g = lambda k, nd=2: "-" if f.get(k) is None else (f"{f[k]}" if isinstance(f[k], bool) else f"{f[k]:.{nd}f}")
            print(f"  Leq min/max {g('leq_min_nH')} / {g('leq_max_nH')} nH, change {g('leq_shift_c2_pct')} %, "
                  f"floor {g('rloss_low_ohm', 1)} ohm, high {g('rloss_high_ohm', 1)} ohm, SRF {g('srf_GHz', 3)} GHz, "
                  f"Idd {g('idd_mA')} mA, stable {g('port_stable')} (fit {g('port_stable_fit')}, second "
                  f"{g('port_stable_kick')}); crosscheck {'ok' if not r.get('crosscheck') else r['crosscheck']}")
            for tgt, t in (r.get("targets") or {}).items():
                if not t:
                    print(f"  {tgt}: no point")
                    continue
                q, v, c = t["point"], t["inv"], t["check"]
                st = " ".join(w + ":" + "".join("." if c[w].get(k) is True else "x" if c[w].get(k) is False else "?"
                                               for k in ("fit_open", "fit_50", "kick_open", "kick_50")) for w in ("0", "hi") if w in c)
                print(f"  {tgt}{'' if q.get('reached', True) else ' (miss)'}: trim {q['trim'] * 1e6:+.1f} uA, C1 {q['c1'] * 1e12:.3f} pF, "
                      f"C2(0) {(v.get('c2_0') or 0) * 1e15:.0f} fF, change {v.get('shift_pct') or float('nan'):.2f} %, "
                      f"floor {v['r_min']:.1f}, high {v['r_max']:.1f}, round {t.get('round')}, verdicts {st}")
            for tgt, s in (r.get("stab") or {}).items():
                steps = "; ".join(f"{x['trim'] * 1e6:+.1f}:{'S' if x['stable'] else 'u'}"
                                  f"({(x.get('verdicts') or {}).get('0', '-')}/{(x.get('verdicts') or {}).get('hi', '-')}"
                                  f", {'-' if x.get('shift_pct') is None else format(x['shift_pct'], '.1f')}%)"
                                  for x in s["log"])
                print(f"  stab {tgt}: margin trim {s['base_trim'] * 1e6:+.1f} uA, final k {s['final_k']}, "
                      f"failed {s['failed']}: {steps}")


if __name__ == "__main__":
    main()
