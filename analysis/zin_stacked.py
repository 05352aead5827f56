"""The redesigned input stage (issue 6) in the ideal network: analysis/gyrator_ideal_stacked.cir.

M4 (drain = port, gate v2, source e) is stacked on M7 (drain e, gate v4 = V2 - V1, source gnd); e is
a node of its own.  This script solves that netlist with sympy (zin_symbolic.solve_network) and
prints, each as an exact identity:

- eqs. 2-3 (V1, V2) and eqs. 4-5 (Leq, Rloss with K = 1) with the paper's gm4 read as gm7, for any
  gm4: with M4 = M7 it is the paper's Zin term for term;
- v4 = V2 - V1 (M9/M6 matched, as the old vd);
- KCL at e: i4 = i7 (the only two elements at e), so the port current is gm7 v4;
- KCL at v1: only M1, M2 and C1 meet there, i1 - i2 = s C1 (V2 - V1): I1 = I2 at DC, and V1, V2
  carry neither gm4 nor gm7 (the input stage does not load the six-FET generator);
- Zin does not contain gm4 at all, even without any matching, and gm7 Zin does not contain gm7:
  Zin scales as 1/gm7.

With `--ngspice` it also runs the netlist in ngspice .ac (analysis/ideal_ngspice.compare with
PARAM_SETS_STACKED, gm4 != gm7 on purpose) and applies the existing 1 % gate `zin_mismatches`.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import sympy as sp

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis import zin_symbolic as zs  # noqa: E402

G = zs.GM


def paper_stacked() -> dict:
    """Eqs. 2-5 as printed, with the input-stage gm (the paper's gm4) read as gm7 and K = 1."""
    p = zs.paper()
    return {k: sp.simplify(v.subs(zs.K, 1).subs(G[4], G[7])) for k, v in p.items()}


def is_zero(expr) -> bool:
    return sp.simplify(expr) == 0


def identities(res: dict | None = None) -> dict[str, bool]:
    """Every identity the module docstring lists, on the matched stacked solution (or `res`)."""
    res = zs.solve_stacked(matched=True) if res is None else res
    gen = zs.solve_stacked(matched=False)
    p = paper_stacked()
    p_exact = zs.paper()
    leq, rloss = zs.leq_rloss(res["Zin"])
    zin_m47 = res["Zin"].subs(G[7], G[4])          # M4 = M7: the paper's own symbols
    leq_m, rloss_m = zs.leq_rloss(zin_m47)
    return {
        "eq.2 V1": is_zero(res["v1"] - p["v1"]),
        "eq.3 V2": is_zero(res["v2"] - p["v2"]),
        "eq.4 Leq (gm4 -> gm7)": is_zero(leq - p["Leq"]),
        "eq.5 Rloss, K=1 (gm4 -> gm7)": is_zero(rloss - p["Rloss"]),
        "eq.4 Leq with M4=M7, as printed": is_zero(leq_m - p_exact["Leq"]),
        "eq.5 Rloss with M4=M7, K=1, as printed": is_zero(rloss_m - p_exact["Rloss"].subs(zs.K, 1)),
        "v4 = V2 - V1": is_zero(res["v4"] - (res["v2"] - res["v1"])),
        "KCL e: i4 = i7": is_zero(res["I_GM4"] - res["I_GM7"]),
        "port current = gm7 v4": is_zero(res["Iin"] - G[7] * res["v4"]),
        "KCL v1: i1 - i2 = s C1 (V2 - V1)": is_zero(res["I_GM1"] - res["I_GM2"] - zs.s * zs.C1 * (res["v2"] - res["v1"])),
        "V1, V2 free of gm4, gm7": not ({G[4], G[7]} & (res["v1"].free_symbols | res["v2"].free_symbols)),
        "Zin free of gm4 (unmatched too)": G[4] not in gen["Zin"].free_symbols,
        "gm7 Zin free of gm7 (Zin ~ 1/gm7)": G[7] not in sp.simplify(G[7] * gen["Zin"]).free_symbols,
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ngspice", action="store_true", help="also run the ngspice .ac check (1 % gate)")
    a = ap.parse_args(argv)
    res = zs.solve_stacked(matched=True)
    leq, rloss = zs.leq_rloss(res["Zin"])
    print("stacked input stage (analysis/gyrator_ideal_stacked.cir), M1=M2, M5=M6=M9, gm4 and gm7 free")
    print("V1/Vin =", sp.factor(res["v1"]))
    print("V2/Vin =", sp.factor(res["v2"]))
    print("V4/Vin =", sp.factor(res["v4"]))
    print("Ve/Vin =", sp.factor(res["e"]))
    print("Iin/Vin =", sp.factor(res["Iin"]))
    print("Leq    =", sp.factor(leq))
    print("Rloss  =", sp.factor(rloss))
    ok = identities(res)
    for name, good in ok.items():
        print(f"identity {name}: {good}")
    bad = [k for k, v in ok.items() if not v]
    if a.ngspice:
        from analysis import ideal_ngspice as ng
        rows = ng.compare(REPO / "build" / "analysis" / "ideal_ngspice_stacked", source=zs.STACKED,
                          param_sets=ng.PARAM_SETS_STACKED)
        for r in rows:
            p = ng.PARAM_SETS_STACKED[r["set"]]
            print(f"set {r['set']} (gm4 {p['gm4'] * 1e3:g} mS, gm7 {p['gm7'] * 1e3:g} mS) f={r['f'] / 1e6:4.0f} MHz  "
                  f"Leq spice {r['leq_spice'] * 1e9:8.3f} nH sym {r['leq_sym'] * 1e9:8.3f} nH   "
                  f"Rloss spice {r['rloss_spice']:9.3f} sym {r['rloss_sym']:9.3f} ohm")
        miss = [m for r in rows for m in ng.zin_mismatches(r)]
        for m in miss:
            print("MISMATCH", m)
        worst = max(max(abs(r["leq_spice"] / r["leq_sym"] - 1), abs(r["rloss_spice"] / r["rloss_sym"] - 1))
                    for r in rows)
        print(f"ngspice vs symbolic: {len(rows)} rows, largest relative difference {worst:.2e} "
              f"(gate {ng.ZIN_REL_TOL:.0%}), {len(miss)} outside")
        bad += miss
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
