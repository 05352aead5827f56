"""Scratch: the gm split in analysis/core_model.py (which split gives C2 a real handle on Rloss)."""
import math, sys, itertools
from dataclasses import replace
import numpy as np
from analysis import core_model as cm

def setup(cur, gmid, lengths):
    cm.CURRENTS.update(cur)
    base = cm.default_fets()
    def fets():
        return {k: replace(v, gm_id=gmid.get(k, v.gm_id)) for k, v in base.items()}
    cm.default_fets = fets
    return lengths

def evaluate(c1, lengths, pole_hz=-3e6, corner="tt"):
    d = cm.Design(c1=c1, c2=c1 / 3, corner=corner, lengths=lengths)
    try:
        tr = cm.trim_for_pole(d, pole_hz, -300e-6, 300e-6)
    except ValueError:
        return None
    d = replace(d, trim_A=tr)
    c2s = np.geomspace(c1 / 40, c1 / 0.5, 40)
    lr = np.array([cm.leq_rloss(cm.build(replace(d, c2=c))) for c in c2s])
    return tr, c2s, lr[:, 0] * 1e9, lr[:, 1], d

if __name__ == "__main__":
    cur = dict(cs=float(sys.argv[1]) * 1e-6, fol=float(sys.argv[2]) * 1e-6, inp=float(sys.argv[3]) * 1e-6,
               fb=float(sys.argv[4]) * 1e-6)
    gmid = {}
    for kv in sys.argv[5:]:
        if "=" in kv and kv.startswith("gmid"):
            n, v = kv[4:].split("=")
            for x in n.split(","):
                gmid[x] = float(v)
    lengths = tuple((k.split("=")[0][1:], float(k.split("=")[1])) for k in sys.argv[5:] if k.startswith("L"))
    setup(cur, gmid, lengths)
    dev = cm.device_table(cm.Design(lengths=lengths))
    print(" ".join(f"{n}:{p['W']:.0f}/{p['fet'].L:g} gm{p['gm']*1e3:.1f}" for n, p in dev.items()))
    for c1 in (0.3e-12, 0.6e-12, 1.0e-12):
        r = evaluate(c1, lengths)
        if r is None:
            print("c1", c1, "no trim"); continue
        tr, c2s, L, R, d = r
        net = cm.build(d)
        print(f"C1 {c1*1e12:.1f} trim {tr*1e6:+.1f}uA  Z_lf {cm.z_lf(net):.0f}")
        for c2, l, rr in zip(c2s[::3], L[::3], R[::3]):
            print(f"   C2 {c2*1e15:7.1f} Leq {l:8.2f} R {rr:8.1f}")
