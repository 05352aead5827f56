"""Eqs. 4 and 5 with a series resistance at the common-gate sources (issue 12, item 2: the hand analysis
beside the parasitic-annotated view).

    PYTHONPATH=. .venv/bin/python analysis/parasitics/eq45_rs.py

The ideal stacked network of analysis/gyrator_ideal_stacked.cir (one VCCS per FET, M1 = M2 and
M5 = M6 = M9 matched, "Monolithic Tunable Active Inductor with Independent Q Control", Sec. II, eqs. 2-5)
with a resistor Rs2 between M2's source and v1 and Rs5 between M5's source and v3: the layout's wiring
in the two common-gate stages.  A resistance in series with a common-gate source degenerates it:
gm' = gm / (1 + gm Rs), so the loop v1 -> v3 -> v1 whose gain gm1 gm6 / (gm2 gm5) the paper's
cancellation sets to exactly 1 (the floating-capacitor mode at s = 0, eqs. 2-3) is off by
    eps = gm2 Rs2 + gm5 Rs5        (to first order)
and the mode leaves s = 0 for s ~ eps x (a conductance over C1, C2): at 100 MHz Zin is no longer
s Leq + Rloss of eqs. 4-5.  The script solves the network numerically (complex nodal analysis at
f0 = 100 MHz) and prints Leq and Rloss against Rs2 and Rs5 at the committed core's tt 1.8 V figures
(gm from analysis/sizing_report_core.md's table), and eps; a uniform degeneration of BOTH members of
each matched pair (M1 with M2, M6 with M5) leaves the loop at 1, which the last lines show.

What it says for the design (analysis/redesign/d/README.md): the sensitivity is to eps, i.e. to
gm x Rs of the common-gate stages, not to Rs alone; at the committed gm (gm2 ~7 mS, gm5 ~8 mS) the
landed layout's 2.3 ohm (M2) and 7.2 ohm (M5) give eps = 0.017 + 0.059, a few percent of loop error
that the trim (a DC current at v3: gm5 against gm6) is there to take back.
"""
from __future__ import annotations

import numpy as np

F0 = 100e6
# tt 1.8 V, the committed core at its 60 nH code (schematic operating point, analysis/sizing_report_core.md)
GM = dict(gm2=7.18e-3, gm3=3.59e-3, gm5=8.16e-3, gm7=28.1e-3)
C1, C2 = 1.9e-12, 0.45e-12


def zin(rs2: float = 0.0, rs5: float = 0.0, rs1: float = 0.0, rs6: float = 0.0, f: float = F0,
        gm: dict = GM, c1: float = C1, c2: float = C2) -> complex:
    """Zin of the ideal stacked network with source resistances (M1, M2, M5, M6), at f."""
    g2, g3, g5, g7 = gm["gm2"], gm["gm3"], gm["gm5"], gm["gm7"]
    g1, g6, g9, g4 = g2, g5, g5, g7
    nodes = ["in", "v1", "v1s", "v2", "v3", "v3s", "v4", "e", "s1", "s6"]
    ix = {n: i for i, n in enumerate(nodes)}
    n = len(nodes)
    Y = np.zeros((n, n), complex)
    w = 2j * np.pi * f

    def vccs(d, so, cp, cn, g):        # current g (v_cp - v_cn) from d through the device to so
        for node, sign in ((d, 1), (so, -1)):
            if node == "0":
                continue
            for c, sg in ((cp, 1), (cn, -1)):
                if c != "0":
                    Y[ix[node], ix[c]] += sign * sg * g

    def adm(a, b, y):
        for p, q in ((a, b), (b, a)):
            if p != "0":
                Y[ix[p], ix[p]] += y
                if q != "0":
                    Y[ix[p], ix[q]] -= y

    def res(a, b, r):
        adm(a, b, 1.0 / max(r, 1e-9))
    vccs("v1", "s1", "v3", "s1", g1); res("s1", "0", rs1)
    vccs("v2", "v1s", "0", "v1s", g2); res("v1s", "v1", rs2)
    vccs("0", "v2", "in", "v2", g3)
    vccs("in", "e", "v2", "e", g4)
    vccs("0", "v3s", "0", "v3s", g5); res("v3s", "v3", rs5)
    vccs("v4", "s6", "v1", "s6", g6); res("s6", "0", rs6)
    vccs("e", "0", "v4", "0", g7)
    vccs("v3", "v4", "v2", "v4", g9)
    adm("v2", "v1", w * c1)
    adm("v2", "v3", w * c2)
    i = np.zeros(n, complex)
    i[ix["in"]] = 1.0
    v = np.linalg.solve(Y, i)
    return complex(v[ix["in"]])


def leq_rloss(z: complex, f: float = F0) -> tuple[float, float]:
    return z.imag / (2 * np.pi * f) * 1e9, z.real


def main() -> int:
    l0, r0 = leq_rloss(zin())
    g = GM
    eq4 = C1 * (g["gm2"] + g["gm3"] + 2 * g["gm5"]) / (2 * g["gm2"] * g["gm3"] * g["gm7"]) * 1e9
    print(f"ideal stacked network, gm2 {g['gm2'] * 1e3:.2f} gm3 {g['gm3'] * 1e3:.2f} gm5 {g['gm5'] * 1e3:.2f} "
          f"gm7 {g['gm7'] * 1e3:.2f} mS, C1 {C1 * 1e12:.2f} pF, C2 {C2 * 1e15:.0f} fF, 100 MHz")
    print(f"Rs = 0: Leq {l0:.2f} nH (eq. 4: {eq4:.2f}), Rloss {r0:+.2f} ohm")
    print("| Rs2 ohm | Rs5 ohm | eps = gm2 Rs2 + gm5 Rs5 | Leq nH | Leq change % | Rloss ohm |")
    print("|---|---|---|---|---|---|")
    for rs2, rs5 in ((1, 0), (2.33, 0), (5, 0), (0, 1), (0, 4.28), (0, 7.15), (1.15, 4.28), (2.33, 7.15)):
        l, r = leq_rloss(zin(rs2=rs2, rs5=rs5))
        eps = g["gm2"] * rs2 + g["gm5"] * rs5
        print(f"| {rs2:g} | {rs5:g} | {eps:.4f} | {l:.2f} | {(l / l0 - 1) * 100:+.1f} | {r:+.2f} |")
    l, r = leq_rloss(zin(rs2=2.33, rs5=7.15, rs1=2.33, rs6=7.15))
    print(f"the same resistance at M1's and M6's sources too (each pair degenerated alike): Leq {l:.2f} nH "
          f"({(l / l0 - 1) * 100:+.1f} %), Rloss {r:+.2f} ohm")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
