"""Study E (SRF): one line per condition of a variant's maps on sch_par (fig_<cond>.json, maps_<cond>.json).

    python analysis/redesign/e/srf_summary.py VARIANT [VARIANT ...]
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3] / "build" / "study_d"
CONDS = [("tt", "1.8"), ("tt", "1.62"), ("ss", "1.8"), ("ss", "1.62"), ("ff", "1.8"), ("ff", "1.62")]


def rows(v):
    out = []
    for c, s in CONDS:
        t = f"{c}_{s.replace('.', 'p')}"
        fp, mp = ROOT / v / "repo" / "build" / f"fig_{t}.json", ROOT / v / "repo" / "build" / f"maps_{t}.json"
        if not fp.exists():
            continue
        f = json.loads(fp.read_text())
        g = f.get("pex_c", {}).get(c, {}).get(s, {})
        m = json.loads(mp.read_text())["conditions"].get(f"{c} {s} V", {}) if mp.exists() else {}
        fl = {}
        for k, tg in (m.get("targets") or {}).items():
            inv = tg.get("inv") or {}
            p = tg.get("point") or {}
            fl[k] = (inv.get("r_min"), p.get("reached"), inv.get("shift_pct"), p.get("band"))
        out.append(dict(cond=f"{c} {s}", g=g, fl=fl))
    return out


def fmt(x, nd=2):
    return "-" if x is None else f"{x:.{nd}f}"


def main():
    print("| variant | cond | SRF GHz | floor 39.6 / 60 / 80.8 ohm | bands | Rloss high | change % | Leq min / max | Idd mA | stable fit/twin |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for v in sys.argv[1:]:
        for r in rows(v):
            g, fl = r["g"], r["fl"]
            fls = " / ".join(("" if fl.get(k, (0, True))[1] else "(miss) ") + fmt(fl.get(k, (None,))[0], 1) for k in ("39.6", "60", "80.8"))
            bands = "/".join(str(fl.get(k, (0, 0, 0, "-"))[3]) for k in ("39.6", "60", "80.8"))
            print(f"| {v} | {r['cond']} | {fmt(g.get('srf_GHz'))} | {fls} | {bands} | {fmt(g.get('rloss_high_ohm'), 1)} | "
                  f"{fmt(g.get('leq_shift_c2_pct'), 1)} | {fmt(g.get('leq_min_nH'), 1)} / {fmt(g.get('leq_max_nH'), 1)} | "
                  f"{fmt(g.get('idd_mA'))} | {g.get('port_stable_fit')}/{g.get('port_stable_kick')} |")


if __name__ == "__main__":
    main()
