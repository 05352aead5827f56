"""Quick read of an MC run folder before mc.py's pole fits finish: per seed the solved point
(MCVER) and the min Re Zin of the wide sweep (f <= 1 GHz); "likely" = solved (|Rloss| <= 2 ohm,
Leq 60 +- 5 %) and min Re Zin > -50 ohm (mc.py's note: the cross-validated RHP poles were the
23-27 MHz mode into 50 ohm wherever min Re Z < -50 ohm).  Not the verdict: mc.py's is.

    .venv/bin/python analysis/redesign/robust/quick.py build/robust/NAME/mc/seeds40
"""
import sys
from pathlib import Path

import numpy as np

d = Path(sys.argv[1])
w = 2 * np.pi * 1e8
rows = {}
for out in sorted(d.glob("w*/mc_seeds.stdout")):
    for ln in out.read_text().splitlines():
        f = ln.split()
        if f[:1] == ["MCVER"]:
            s = int(f[1])
            rows[s] = dict(c1=float(f[2]), c2=float(f[3]), r=float(f[4]), l=float(f[5]) / w * 1e9, dir=out.parent)
        if f[:1] == ["MCIT"] and f[2] == "0":
            rows.setdefault(int(f[1]), {})
n = 0
for s in sorted(rows):
    r = rows[s]
    zf = r["dir"] / f"z_seed{s}.txt"
    a = np.loadtxt(zf, skiprows=1) if zf.is_file() else None
    mre = fmin = None
    if a is not None:
        f = a[:, 0]
        re = a[:, 1]
        k = f <= 1e9
        i = int(np.argmin(re[k]))
        mre, fmin = re[k][i], f[k][i]
    solved = abs(r["r"]) <= 2 and abs(r["l"] - 60) <= 3
    likely = solved and mre is not None and mre > -50
    n += likely
    print(f"{s:3d} C1 {r['c1']*1e12:6.3f} C2 {r['c2']*1e15:6.1f} Leq {r['l']:6.2f} R {r['r']:7.2f} minReZ {mre:8.1f} at {fmin/1e6:6.1f} MHz {'ok' if likely else '--'}")
print(f"likely pass {n} of {len(rows)}")
