"""Study E: which wrong right-half-plane verdicts of fit_verdict (noise_test.py draws) come from AAA at its
support-point cap.  PYTHONPATH=<repo>:. .venv/bin/python analysis/redesign/e/cap_check.py AC_DIR"""
import os, sys
os.environ["OPENBLAS_NUM_THREADS"]="1"
import numpy as np
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
from ana import load, S
f, z, _ = load(__import__("pathlib").Path(sys.argv[1]), "zo.txt")
sn = 2*np.pi*1e9
for lvl in (1e-9, 1e-8, 1e-7, 1e-6, 1e-5):
    for tol in (S.AAA_TOL, S.TWIN_AAA_TOL):
        rhp_cap = rhp_nocap = 0
        for seed in range(20):
            rng = np.random.default_rng(seed)
            zn = z*(1+lvl*(rng.standard_normal(len(z))+1j*rng.standard_normal(len(z)))/np.sqrt(2))
            for h in (zn, 1/(zn+50)):
                v = S.fit_verdict(f, h, tol=tol)
                if not v.stable:
                    m = len(S.aaa(2j*np.pi*f/sn, h, tol=tol)[0])
                    if m >= S.AAA_MMAX: rhp_cap += 1
                    else: rhp_nocap += 1
        print(f"noise {lvl:g} tol {tol:g}: RHP verdicts with AAA at its cap {rhp_cap}, below the cap {rhp_nocap} (of 40 fits)")
