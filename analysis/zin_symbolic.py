"""Symbolic Zin of the ideal-VCCS netlist (analysis/gyrator_ideal.cir), checked against eqs. 2-5.

The netlist is parsed (G and C lines only), nodal equations are built with sympy and solved for the
node voltages and the port current.  Run as a script to print the results; the tests import
`solve()` and `paper()`.  `solve_network()` does the same for any netlist text of this form (the
stacked input stage of analysis/gyrator_ideal_stacked.cir and planted variants) and also returns
every element's small-signal current, for KCL statements.
"""
from __future__ import annotations

import re
import sys
from functools import lru_cache
from pathlib import Path

import sympy as sp

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "gyrator_ideal.cir"

s = sp.Symbol("s")
GM = {k: sp.Symbol(f"gm{k}", positive=True) for k in range(1, 10)}
C1, C2, K = sp.symbols("C1 C2 K", positive=True)
VIN = sp.Symbol("Vin")

# the matched pairs of the reconstruction (analysis/README.md)
MATCHED = {GM[1]: GM[2], GM[6]: GM[5], GM[9]: GM[5], GM[7]: GM[4]}

# the redesigned input stage (issue 6): M4 stacked on M7 through a node e of their own.  Its
# identities need only M1=M2 and M5=M6=M9; gm4 and gm7 stay free (analysis/zin_stacked.py).
STACKED = HERE / "gyrator_ideal_stacked.cir"
MATCHED_STACKED = {GM[1]: GM[2], GM[6]: GM[5], GM[9]: GM[5]}


def parse(path: Path | str = NETLIST):
    """Elements of the netlist as (kind, name, nodes, value-symbol); `path` may also be netlist text."""
    text = path.read_text() if isinstance(path, Path) else path
    elems = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.":
            continue
        tok = line.split()
        name = tok[0].upper()
        if name.startswith("GM"):
            k = int(name[2:])
            elems.append(("G", name, tok[1:5], GM[k]))
        elif name.startswith("C"):
            elems.append(("C", name, tok[1:3], {"C1": C1, "C2": C2}[name]))
        else:
            raise ValueError(f"unexpected element in ideal netlist: {line}")
    return elems


def _kcl(elems):
    """Node-voltage symbols, the KCL sums (current LEAVING each node through the elements) and each
    element's current (G: drain -> source through the element; C: first node -> second)."""
    nodes = sorted({n for _, _, ns, _ in elems for n in ns} - {"0", "in"})
    V = {n: sp.Symbol("V_" + n) for n in nodes}
    V["0"] = 0
    V["in"] = VIN
    kcl = {n: 0 for n in nodes + ["in"]}
    branch = {}
    for kind, name, ns, val in elems:
        if kind == "G":
            d, so, cp, cn = ns
            i = val * (V[cp] - V[cn])
        else:
            d, so = ns
            i = s * val * (V[d] - V[so])
        branch[name] = i
        if d in kcl:
            kcl[d] += i
        if so in kcl:
            kcl[so] -= i
    return nodes, V, kcl, branch


def solve_network(netlist: Path | str, ties: dict | None = None):
    """Node voltages and element currents per unit of Vin, the port current `Iin` (what the source
    pushes into 'in') and Zin of a netlist of this form; `ties` (a matched-pair substitution such
    as MATCHED) is applied to every result."""
    nodes, V, kcl, branch = _kcl(parse(netlist))
    sol = sp.solve([kcl[n] for n in nodes], [V[n] for n in nodes], dict=True)[0]
    iin = sp.simplify(kcl["in"].subs(sol) / VIN)
    out = {n: sp.simplify(sol[V[n]] / VIN) for n in nodes}
    out.update({"I_" + k: sp.simplify(v.subs(sol) / VIN) for k, v in branch.items()})
    out["Iin"] = iin
    out["Zin"] = sp.simplify(1 / iin)
    if ties:
        out = {k: sp.simplify(v.subs(ties)) for k, v in out.items()}
    return out


@lru_cache(maxsize=None)
def solve_stacked(matched: bool = True):
    """solve_network() of analysis/gyrator_ideal_stacked.cir, with MATCHED_STACKED when `matched`."""
    return solve_network(STACKED, MATCHED_STACKED if matched else None)


@lru_cache(maxsize=None)
def solve(matched: bool = False):
    """Node voltages (per unit of Vin) and Zin.  Port current = current the source pushes into 'in'."""
    elems = parse()
    nodes, V, kcl, _ = _kcl(elems)
    sol = sp.solve([kcl[n] for n in nodes], [V[n] for n in nodes], dict=True)[0]
    iin = sp.simplify(kcl["in"].subs(sol))  # current leaving 'in' into the circuit = source current
    zin = sp.simplify(VIN / iin)
    out = {n: sp.simplify(sol[V[n]] / VIN) for n in nodes}
    out["Zin"] = zin
    if matched:
        out = {k: sp.simplify(v.subs(MATCHED)) for k, v in out.items()}
    return out


def paper():
    """Eqs. 2-5 of the paper, written out as printed (gm2, gm3, gm4, gm5 only)."""
    g2, g3, g4, g5 = GM[2], GM[3], GM[4], GM[5]
    A = C1 * C2 * (g2 + g3 + 2 * g5)
    B = C2 * (g2**2 + g2 * g3) + C1 * (g5 * g3 - g5 * g2)
    w = sp.Symbol("omega", positive=True)
    v1 = g3 * (C1 * g5 - g2 * C2 + s * C1 * C2) / (A * s + B)
    v2 = g3 * (C1 * g5 + g2 * C2 + s * C1 * C2) / (A * s + B)
    leq = C1 * (g2 + g3 + 2 * g5) / (2 * g2 * g3 * g4)
    rloss = (g2**2 + g2 * g3) / (2 * g2 * g3 * g4) + K * C1 / C2 * g5 * (g3 - g2) / (2 * g2 * g3 * g4)
    return {"v1": v1, "v2": v2, "Leq": leq, "Rloss": rloss, "A": A, "B": B}


def leq_rloss(zin):
    """Split Zin = s*Leq + Rloss; raises if Zin is not of that form."""
    z = sp.together(sp.expand(zin))
    num, den = sp.fraction(z)
    pn = sp.Poly(sp.expand(num), s)
    pd = sp.Poly(sp.expand(den), s)
    if pd.degree() != 0 or pn.degree() > 1:
        raise ValueError(f"Zin is not s*L + R: {zin}")
    d0 = pd.all_coeffs()[0]
    coeffs = pn.all_coeffs()
    if len(coeffs) == 1:
        coeffs = [0] + coeffs
    return sp.simplify(coeffs[0] / d0), sp.simplify(coeffs[1] / d0)


def main(argv=None):
    res = solve(matched=True)
    p = paper()
    leq, rloss = leq_rloss(res["Zin"])
    print("V1/Vin =", sp.factor(res["v1"]))
    print("V2/Vin =", sp.factor(res["v2"]))
    print("Vd/Vin =", sp.factor(res["vd"]), " (= V2 - V1)")
    print("Leq    =", sp.factor(leq))
    print("Rloss  =", sp.factor(rloss))
    print("eq.2 identity:", sp.simplify(res["v1"] - p["v1"]) == 0)
    print("eq.3 identity:", sp.simplify(res["v2"] - p["v2"]) == 0)
    print("eq.4 identity:", sp.simplify(leq - p["Leq"]) == 0)
    print("eq.5 identity (K=1):", sp.simplify(rloss - p["Rloss"].subs(K, 1)) == 0)
    gen = solve(matched=False)
    num, den = sp.fraction(sp.together(1 / gen["Zin"]))
    print("unmatched Zin =", sp.factor(gen["Zin"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
