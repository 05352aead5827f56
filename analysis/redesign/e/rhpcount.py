"""Study E: per variant folder of zeta.sh, the points whose Sparse current-driven fit reports a right-half-plane
pole (open or 1/(Z+50)) at AAA_TOL and at TWIN_AAA_TOL.

    PYTHONPATH=<any variant repo>:. .venv/bin/python analysis/redesign/e/rhpcount.py ROOT/<name> ...
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ana import load, S  # noqa: E402

for root in sys.argv[1:]:
    n = 0
    hits = {S.AAA_TOL: [], S.TWIN_AAA_TOL: []}
    for d in sorted(Path(root).iterdir()):
        dd = d / "ac_sparse"
        if not (dd / "zo.txt").exists():
            continue
        n += 1
        f, z, _ = load(dd, "zo.txt")
        for tol in hits:
            for lab, h in (("open", z), ("50", 1 / (z + 50))):
                v = S.fit_verdict(f, h, tol=tol)
                if not v.stable:
                    hits[tol].append(f"{d.name} {lab} " + ", ".join(f"{a / 1e6:.0f} MHz {b:+.3f}" for a, b in v.rhp))
    print(f"{Path(root).name}: {n} points; RHP at 1e-10: {len(hits[S.AAA_TOL])} {hits[S.AAA_TOL]}; at 1e-9: {len(hits[S.TWIN_AAA_TOL])} {hits[S.TWIN_AAA_TOL]}")
