"""Study E: the pole fit (stability.fit_verdict) on a stable point's clean Z (Sparse) with added relative
complex Gaussian noise, 20 seeds per level: how often it reports a right-half-plane pole, at AAA_TOL and
TWIN_AAA_TOL.  What a known-answer test of the twin at the noise KLU gave would show.

    PYTHONPATH=<repo>:. .venv/bin/python analysis/redesign/e/noise_test.py AC_DIR
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ana import load, S  # noqa: E402

d = Path(sys.argv[1])
f, z, _ = load(d, "zo.txt")
print("| relative noise | tol | open: RHP / no verdict (of 20) | 50 ohm: RHP / no verdict | AAA support points (median) |")
print("|---|---|---|---|---|")
for lvl in (0, 1e-9, 1e-8, 1e-7, 1e-6, 1e-5):
    for tol in (S.AAA_TOL, S.TWIN_AAA_TOL):
        cnt = {"open": [0, 0], "50": [0, 0]}
        sup = []
        for seed in range(20 if lvl else 1):
            rng = np.random.default_rng(seed)
            zn = z * (1 + lvl * (rng.standard_normal(len(z)) + 1j * rng.standard_normal(len(z))) / np.sqrt(2))
            for name, h in (("open", zn), ("50", 1 / (zn + 50))):
                try:
                    v = S.fit_verdict(f, h, tol=tol)
                    cnt[name][0] += (not v.stable)
                    if name == "open":
                        zz, _, _ = S.aaa(2j * np.pi * f / (2 * np.pi * 1e9), h, tol=tol)
                        sup.append(len(zz))
                except S.StabilityError:
                    cnt[name][1] += 1
        n = 20 if lvl else 1
        print(f"| {lvl:g} | {tol:g} | {cnt['open'][0]} / {cnt['open'][1]} of {n} | {cnt['50'][0]} / {cnt['50'][1]} of {n} | {int(np.median(sup)) if sup else '-'} |")
