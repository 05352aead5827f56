"""The pole fit on the same sweeps at 7 and at 15 digits (the first cause of the landed flow's 36 of 40).

    PYTHONPATH=. .venv/bin/python analysis/attempts/mc_yield/digits.py build/gyrator_core/mc.json [more mc json ...]

For every seed of an MC run (mc.py writes each seed's 10 kHz-10 GHz sweep at SWEEP_DIGITS = 15 digits),
the sweep is rounded to 7 significant digits -- what `wrdata` writes at ngspice's default numdgt, the
landed flow's sweep -- and fitted again by stability.fit_verdict (open and into 50 ohm).  Prints per
seed where the two differ: the AAA support points used and the right-half-plane poles found, and the
counts.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[3]
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import stability as S  # noqa: E402
from pgflow import ngspice  # noqa: E402


def round_sig(x: np.ndarray, digits: int) -> np.ndarray:
    def r(v):
        return np.array([float(f"{u:.{digits - 1}e}") for u in v])
    return r(np.real(x)) + 1j * r(np.imag(x))


def fit(f, F):
    z_, fv, w = S.aaa(2j * np.pi * f / (2 * np.pi * 1e9), F)
    try:
        v = S.fit_verdict(f, F)
        return len(z_), v.rhp
    except S.StabilityError as e:
        return len(z_), f"no fit ({e})"


def main(argv=None) -> int:
    paths = argv if argv is not None else sys.argv[1:]
    tot = {7: 0, 15: 0}
    n = 0
    for p in paths:
        d = json.loads(Path(p).read_text())
        for r in d["seeds"]:
            tab = ngspice.read_wrdata(r["sweep"])
            f, z = np.real(tab.col("frequency")), tab.col("v(in)")
            res = {}
            for dig in (15, 7):
                zz = z if dig == 15 else round_sig(z, 7)
                res[dig] = {t: fit(f, F) for t, F in (("open", zz), ("50ohm", 1 / (zz + S.RLOAD_OHM)))}
            n += 1
            for dig in (7, 15):
                tot[dig] += any(res[dig][t][1] for t in res[dig])
            if any(res[7][t][1] != res[15][t][1] for t in ("open", "50ohm")):
                def show(x):
                    sp, rhp = x
                    if isinstance(rhp, str):
                        return f"{sp} pts, {rhp}"
                    return f"{sp} pts, " + (", ".join(f"RHP {a / 1e6:.3g} MHz ({b:+.2f})" for a, b in rhp) or "stable")
                print(f"seed {r['seed']}: 7 digits: open {show(res[7]['open'])}; 50 ohm {show(res[7]['50ohm'])} | "
                      f"15 digits: open {show(res[15]['open'])}; 50 ohm {show(res[15]['50ohm'])}")
    print(f"{n} seeds: a right-half-plane pole (open or into 50 ohm) at {tot[7]} with 7 digits, {tot[15]} with 15")
    return 0


if __name__ == "__main__":
    sys.exit(main())
