"""Run analysis/gyrator_ideal.cir in ngspice .ac and compare Leq, Rloss with the symbolic solution.

The same check runs on the redesigned input stage (analysis/gyrator_ideal_stacked.cir):
`compare(..., source=zs.STACKED, param_sets=PARAM_SETS_STACKED)`.

The ideal network has a floating-capacitor mode (its determinant carries a factor s), so its DC
operating point is singular: the deck adds `.option rshunt=1e15` (1e15 ohm from every node to
ground), which moves that pole to ~1e-4 Hz and changes nothing at the test frequencies.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import sympy as sp

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis import zin_symbolic as zs  # noqa: E402
from pgflow import ngspice  # noqa: E402

FREQS_HZ = (30e6, 100e6, 300e6)
# The gate of the hand analysis: ngspice's Leq and Rloss of the ideal netlist each within 1 % of
# the symbolic figure (relative to the symbolic one); the absolute floor only keeps a zero Rloss
# comparable.  tests/test_hand_analysis.py has the cases just inside and just past it.
ZIN_REL_TOL = 0.01
RLOSS_ABS_TOL_OHM = 1e-9
# two parameter sets: near the design point, and a strongly different one (gm2 < gm3: Rloss > 0)
PARAM_SETS = (
    dict(gm2=6e-3, gm3=3e-3, gm4=7e-3, gm5=11e-3, gm8=6e-3, c1=0.48e-12, c2=0.2e-12),
    dict(gm2=2e-3, gm3=5e-3, gm4=4e-3, gm5=3e-3, gm8=9e-3, c1=1.5e-12, c2=0.6e-12),
)
# the stacked input stage: the same two points, with gm4 deliberately away from gm7 (gm4 drops out;
# Zin scales as 1/gm7), so agreement also shows that M4 = M7 is no longer needed
PARAM_SETS_STACKED = (
    dict(gm2=6e-3, gm3=3e-3, gm4=9e-3, gm7=7e-3, gm5=11e-3, c1=0.48e-12, c2=0.2e-12),
    dict(gm2=2e-3, gm3=5e-3, gm4=2.5e-3, gm7=4e-3, gm5=3e-3, c1=1.5e-12, c2=0.6e-12),
)


def deck(p: dict, netlist: str | None = None, source: Path = zs.NETLIST) -> str:
    """The .ac deck of one parameter set; `netlist` replaces the `source` netlist (planted variants)."""
    net = source.read_text() if netlist is None else netlist
    params = " ".join(f"{k}={v}" for k, v in p.items())
    lines = [
        "* ideal gyrator .ac check",
        net,
        f".param {params}",
        ".option rshunt=1e15",
        "IAC 0 in dc 0 ac 1",
        ".control",
        "set num_threads=1",
    ]
    for i, f in enumerate(FREQS_HZ):
        lines += [f"ac lin 1 {f} {f}", f"let z{i} = v(in)",
                  f"print real(z{i}) imag(z{i})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def symbolic(p: dict, source: Path = zs.NETLIST) -> tuple[float, float]:
    """Leq, Rloss of the matched symbolic solution of `source` at the parameter set p."""
    res = zs.solve(matched=True) if source == zs.NETLIST else zs.solve_stacked(matched=True)
    leq, rloss = zs.leq_rloss(res["Zin"])
    subs = {sym: p[f"gm{k}"] for k, sym in zs.GM.items() if f"gm{k}" in p}
    subs.update({zs.C1: p["c1"], zs.C2: p["c2"]})
    leq, rloss = leq.subs(subs), rloss.subs(subs)
    if leq.free_symbols or rloss.free_symbols:
        raise ValueError(f"parameter set leaves {leq.free_symbols | rloss.free_symbols} open")
    return float(leq), float(rloss)


def compare(run_root: Path, netlist: str | None = None, source: Path = zs.NETLIST,
            param_sets: tuple = PARAM_SETS) -> list[dict]:
    """Every (parameter set, frequency): ngspice Leq/Rloss beside the symbolic ones.

    The symbolic side is always that of `source` (analysis/gyrator_ideal.cir unless told); `netlist`
    (a planted variant) changes only what ngspice simulates."""
    rows = []
    for k, p in enumerate(param_sets):
        res = ngspice.run(deck(p, netlist, source), run_root / f"set{k}", "ideal")
        leq_s, r_s = symbolic(p, source)
        for i, f in enumerate(FREQS_HZ):
            re_, im_ = res.measures.get(f"real(z{i})"), res.measures.get(f"imag(z{i})")
            if re_ is None or im_ is None or not (math.isfinite(re_) and math.isfinite(im_)):
                raise ngspice.NgspiceError(f"no Z at {f} Hz in set {k}")
            rows.append(dict(set=k, f=f, leq_spice=im_ / (2 * math.pi * f), rloss_spice=re_,
                             leq_sym=leq_s, rloss_sym=r_s))
    return rows


def _off_by(sim: float, sym: float, abs_tol: float = 0.0) -> bool:
    return abs(sim - sym) > max(ZIN_REL_TOL * abs(sym), abs_tol)


def zin_mismatches(row: dict) -> list[str]:
    """What of one compare() row is outside the gate (empty list: Leq and Rloss both within ZIN_REL_TOL)."""
    out = []
    where = f"set {row['set']} at {row['f'] / 1e6:g} MHz"
    if _off_by(row["leq_spice"], row["leq_sym"]):
        out.append(f"{where}: Leq ngspice {row['leq_spice'] * 1e9:.4f} nH vs symbolic {row['leq_sym'] * 1e9:.4f} nH "
                   f"({row['leq_spice'] / row['leq_sym'] - 1:+.3%}, limit {ZIN_REL_TOL:.0%})")
    if _off_by(row["rloss_spice"], row["rloss_sym"], RLOSS_ABS_TOL_OHM):
        out.append(f"{where}: Rloss ngspice {row['rloss_spice']:.4f} ohm vs symbolic {row['rloss_sym']:.4f} ohm "
                   f"(limit {ZIN_REL_TOL:.0%} of the symbolic figure)")
    return out


def main():
    rows = compare(REPO / "build" / "analysis" / "ideal_ngspice")
    for r in rows:
        print(f"set {r['set']} f={r['f']/1e6:6.0f} MHz  Leq spice {r['leq_spice']*1e9:8.3f} nH  "
              f"sym {r['leq_sym']*1e9:8.3f} nH   Rloss spice {r['rloss_spice']:9.3f}  sym {r['rloss_sym']:9.3f} ohm")
    bad = [m for r in rows for m in zin_mismatches(r)]
    for m in bad:
        print("MISMATCH", m)
    print(f"ngspice vs symbolic: {len(rows) - len({m.split(':')[0] for m in bad})} of {len(rows)} rows within "
          f"{ZIN_REL_TOL:.0%}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
