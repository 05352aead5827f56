"""The tables of analysis/attempts/mc_yield.md from the runs that made them.

    PYTHONPATH=. .venv/bin/python analysis/attempts/mc_yield/tables.py seeds build/gyrator_core/mc.json
    PYTHONPATH=. .venv/bin/python analysis/attempts/mc_yield/tables.py tanks build/mc_yield_tanks/tanks*.json
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import mc  # noqa: E402

MODE_BAND_HZ = (8e6, 40e6)


def _v(x):
    return "-" if x is None else ("stable" if x else "UNSTABLE")


def mode50(r):
    ps = [p for p in r["stability"]["50ohm"].get("poles", []) if MODE_BAND_HZ[0] <= p[0] <= MODE_BAND_HZ[1]]
    return max(ps, key=lambda p: p[1]) if ps else None


def seeds(path: str) -> None:
    d = json.loads(Path(path).read_text())
    crit = d["criterion"]
    print("| seed | C1 pF | C2 fF | Leq nH | Rloss ohm | open: fit / kick -> settled | 50 ohm: fit / kick -> settled | "
          "how (where not by agreement) | 50-ohm mode MHz, Re p/abs(p) | min Re Z ohm (MHz) | status |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in d["seeds"]:
        v = r.get("verdict")
        m = mode50(r)
        cells = []
        for t in mc.TERMS:
            cells.append("not kicked (not solved)" if not v else
                         f"{_v(v[t]['fit'])} / {_v(v[t]['kick'])} -> {_v(v[t]['settled']) if v[t]['settled'] is not None else 'undecided'}")
        how = "; ".join(f"{t}: {v[t]['how']}".replace("|", "\\|") for t in mc.TERMS if v and v[t]["how"] != "fit and kick agree") if v else ""
        print(f"| {r['seed']} | {r['c1'] * 1e12:.3f} | {r['c2'] * 1e15:.0f} | {r['leq_nH']:.2f} | {r['rloss_ohm']:+.2f} | "
              f"{cells[0]} | {cells[1]} | {how or '-'} | "
              + (f"{m[0] / 1e6:.1f}, {m[1]:+.4f}" if m else "-")
              + f" | {r['stability']['min_rez_ohm']:.1f} ({r['stability']['min_rez_f_Hz'] / 1e6:.1f}) | "
              f"{mc.seed_status(r, crit)} |")
    c = d["counts"]
    print(f"\n{c['pass']} pass, {c['undecided']} undecided, {c['fail']} fail of {d['n_seeds']}; wall "
          f"{d['wall_s']:.0f} s seeds + {d['kick_wall_s']:.0f} s kicks + {d['fine_wall_s']:.0f} s finer + "
          f"{d['check_wall_s']:.0f} s checks on {d['workers']} workers")


def tanks(paths: list[str]) -> None:
    print("| tank | f MHz | Re p/abs(p) of the mode | termination | exact | pole fit | kick 400 ns (growth) | "
          "dense AC fit | kick 4 us (growth) |")
    print("|---|---|---|---|---|---|---|---|---|")
    wrong = {"fit": 0, "kick": 0, "dense": 0, "long_kick": 0}
    n = 0
    wall = {}
    for p in paths:
        for x in json.loads(Path(p).read_text()):
            for k, w in x["wall_s"].items():
                wall.setdefault(k, []).append(w)
            for term, v in x["terms"].items():
                n += 1
                def c(m, g=None):
                    ok = v[m] is v["truth_stable"]
                    wrong[m] += not ok
                    return f"{_v(v[m])}{'' if g is None else f' ({g:.3f})'}{'' if ok else ' **wrong**'}"
                print(f"| {x['kind']} | {x['f_Hz'] / 1e6:.2f} | {x['zeta']:+.0e} | {term} | {_v(v['truth_stable'])} "
                      f"({v['rightmost']:+.1e}) | {c('fit')} | {c('kick', v['kick_growth'])} | {c('dense')} | "
                      f"{c('long_kick', v['long_growth'])} |")
    print(f"\nwrong of {n}: " + ", ".join(f"{k} {v}" for k, v in wrong.items()))
    print("median wall s per tank (each incl. its kit load): " + ", ".join(
        f"{k} {sorted(v)[len(v) // 2]:.1f}" for k, v in wall.items()))


if __name__ == "__main__":
    if sys.argv[1] == "seeds":
        seeds(sys.argv[2])
    else:
        tanks(sys.argv[2:])
