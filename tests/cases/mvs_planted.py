"""Model-vs-schematic planted case (synthetic, no simulator): comparison rows whose model figure sits a chosen
fraction x of the gate's own yardstick away from the schematic figure, for analysis/core_model_vs_schematic.gate.

    rows("leq", x)    Leq:   model = sch (1 + x)                       (|d| = |x| of |L_sch|)
    rows("rloss", x)  Rloss: model = sch + x max(|sch|, floor)         (a point below the 10-ohm floor and one above)
    rows("pole", x)   pole:  model = sch + x |sch| e^{j theta}         (theta 0.7 rad: damping and frequency both move)
Every other quantity of the rows agrees exactly.  The figures are those of a plausible grid point (60 nH,
Rloss 3 ohm and 50 ohm, a mode pair at -10 +- j15 MHz); only the distances matter.
"""
from __future__ import annotations

import cmath

SCH_POINTS = (  # (trim uA, C1 pF, C2 pF, Leq nH, Rloss ohm, mode pole MHz)
    (0.0, 2.0, 0.6, 60.0, 3.0, complex(-10.0, 15.0)),
    (-13.1, 3.5, 1.0, 80.0, 50.0, complex(-4.0, 12.0)),
)
THETA = 0.7


def rows(quantity: str, x: float, mvs) -> list[dict]:
    """Rows with d_leq, d_rloss, d_pole computed by the module's own rel_* functions (mvs = the module)."""
    if quantity not in ("leq", "rloss", "pole"):
        raise ValueError(quantity)
    out = []
    for trim, c1, c2, leq, r, p in SCH_POINTS:
        lm = leq * (1 + x) if quantity == "leq" else leq
        rm = r + x * max(abs(r), mvs.RLOSS_FLOOR_OHM) if quantity == "rloss" else r
        pm = p + x * abs(p) * cmath.exp(1j * THETA) if quantity == "pole" else p
        out.append(dict(trim_uA=trim, c1_pF=c1, c2_pF=c2, d_leq=mvs.rel_leq(lm, leq), d_rloss=mvs.rel_rloss(rm, r),
                        d_pole=mvs.rel_pole(pm, p)))
    return out


if __name__ == "__main__":
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from analysis import core_model_vs_schematic as model_vs_schematic
    for q in ("leq", "rloss", "pole"):
        print(q, rows(q, 0.21, model_vs_schematic))
