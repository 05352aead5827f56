"""Study E: the maps' own vdrive tables (vw<i>.txt) fitted again, every RHP pole with its residue, at
AAA_TOL and TWIN_AAA_TOL, against the same run's current-driven wide tables (wide0/w<i>.txt).

    PYTHONPATH=<repo>:. .venv/bin/python analysis/redesign/e/refit_vdrive.py MAPS_COND_DIR
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ana import poles_full, S  # noqa: E402
from pgflow.ngspice import read_wrdata  # noqa: E402

d = Path(sys.argv[1])
for i in range(6):
    w = read_wrdata(d / "vdrive" / f"vw{i}.txt")
    f = np.real(w.col("frequency"))
    zv = w.col("v(in)") / w.col("i(vsns)")
    c = read_wrdata(d / "wide0" / f"w{i}.txt")
    fc, zc = np.real(c.col("frequency")), c.col("v(in)")
    same = np.allclose(f, fc)
    dev = np.max(np.abs(zv / zc - 1)) if same else float("nan")
    print(f"point {i}: |zv/zc-1| max {dev:.2e} median {np.median(np.abs(zv / zc - 1)) if same else float('nan'):.2e}")
    for lab, F, ff in (("twin open", zv, f), ("twin 50", 1 / (zv + 50), f), ("fit open", zc, fc), ("fit 50", 1 / (zc + 50), fc)):
        for tol in (S.AAA_TOL, S.TWIN_AAA_TOL):
            m, ps = poles_full(ff, F, tol)
            rhp = [p for p in ps if p["kept"] and p["zeta"] > S.RHP_MARGIN]
            least = max([p for p in ps if p["kept"]], key=lambda p: p["zeta"])
            print(f"   {lab:9s} tol {tol:g}: support {m:2d}; RHP: " +
                  (", ".join(f"{p['f_MHz']:.1f} MHz {p['zeta']:+.3f} res {p['rel_res']:.1e}" for p in rhp) or "none") +
                  f"; least damped kept {least['f_MHz']:.2f} MHz {least['zeta']:+.4f}")
