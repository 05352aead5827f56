"""Scratch: which bias-line bypass keeps study B's points stable (pole fit + kick)."""
import copy, json, sys
from concurrent.futures import ThreadPoolExecutor
from analysis.redesign.c import variants, study_c
from analysis.redesign.c.sim_c import Design

cond = sys.argv[1] if len(sys.argv) > 1 else "tt/1.8"
c, v = cond.split("/")
src = json.loads((variants.get("b").out / f"study_c_{study_c.tag_of(c, v)}.json").read_text())[cond]
ref = {float(k): r for k, r in src["refined"].items()}


def one(val):
    d = variants.get("b")
    d.bench_bypass = False
    d.name = f"scan_byp_{val:g}"
    if val > 0:
        d.passives["CB2"] = ("vb2", "vss", val * 1e-12, "ideal")
        d.passives["CBP"] = ("vbp", "vdd", val * 1e-12, "ideal")
    d.write_netlist()
    res = study_c.check(d, c, v, ref)
    return val, {k: (study_c.stable_text(x), x["leq_100M_nH"], x["r_100M"]) for k, x in res.items()}


with ThreadPoolExecutor(4) as ex:
    for val, r in ex.map(one, [0, 0.5, 2, 5]):
        for k, x in sorted(r.items()):
            print(val, k, x)
