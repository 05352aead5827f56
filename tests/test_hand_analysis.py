"""Hand analysis as code: the ideal-VCCS netlist reproduces eqs. 2-5 exactly and ngspice agrees.

The ngspice gate is analysis.ideal_ngspice.zin_mismatches (Leq and Rloss each within
ZIN_REL_TOL = 1 % of the symbolic figure).  At its limit: the planted netlist
tests/cases/ideal_m4m7_scaled.py moves ngspice's Zin by 1.05 % (must fail) and 0.95 % (must pass)
above and below the symbolic figure, and the same four cases on numbers, for Leq and for Rloss.
A missing kit or ngspice fails with 'nokit' (pgflow.ngspice raises); nothing here is skipped.
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest
import sympy as sp

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from analysis import ideal_ngspice, topology_search as ts, zin_symbolic as zs  # noqa: E402

sys.path.insert(0, str(REPO / "tests" / "cases"))
import ideal_m4m7_scaled  # noqa: E402

TOL = ideal_ngspice.ZIN_REL_TOL
PAST, INSIDE = TOL * 1.05, TOL * 0.95       # 5 % of the tolerance past it and inside it
SHIFTS = {"above_past": +PAST, "above_inside": +INSIDE, "below_past": -PAST, "below_inside": -INSIDE}


@pytest.fixture(scope="module")
def matched():
    return zs.solve(matched=True)


@pytest.fixture(scope="module")
def paper():
    return zs.paper()


@pytest.mark.parametrize("node,eq", [("v1", "v1"), ("v2", "v2")])
def test_eq2_eq3_are_identities(matched, paper, node, eq):
    assert sp.simplify(matched[node] - paper[eq]) == 0


def test_eq4_leq_identity(matched, paper):
    leq, _ = zs.leq_rloss(matched["Zin"])
    assert sp.simplify(leq - paper["Leq"]) == 0


def test_eq5_rloss_identity_with_k_1(matched, paper):
    _, rloss = zs.leq_rloss(matched["Zin"])
    assert sp.simplify(rloss - paper["Rloss"].subs(zs.K, 1)) == 0
    # and K is really a knob: K = 0.35 would differ
    assert sp.simplify(rloss - paper["Rloss"].subs(zs.K, sp.Rational(35, 100))) != 0


def test_vd_is_v2_minus_v1(matched):
    """M9/M6 (matched) make vd = V2 - V1: the gate drive that lets M7 undo M4 at node v1."""
    assert sp.simplify(matched["vd"] - (matched["v2"] - matched["v1"])) == 0


def test_unmatched_network_is_not_an_inductor():
    """Without the matched pairs Zin is not s*L + R: the identities need M1=M2, M5=M6=M9, M4=M7."""
    gen = zs.solve(matched=False)
    with pytest.raises(ValueError):
        zs.leq_rloss(gen["Zin"])


def test_floating_capacitor_mode():
    """The ideal determinant carries a factor s: no DC solution without an explicit DC path."""
    gen = zs.solve(matched=True)
    num, den = sp.fraction(sp.together(gen["v1"]))
    assert sp.Poly(den, zs.s).degree() == 1  # first order after the s cancels with the numerator


def _need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("nokit: ngspice not on PATH", pytrace=False)


def test_ngspice_agrees_with_symbolic():
    _need_ngspice()
    rows = ideal_ngspice.compare(REPO / "build" / "tests" / "hand_analysis")
    assert len(rows) == len(ideal_ngspice.FREQS_HZ) * len(ideal_ngspice.PARAM_SETS) == 6
    for r in rows:
        assert ideal_ngspice.zin_mismatches(r) == [], r
    # the two parameter sets really differ (a check that only compares one point proves little)
    assert rows[0]["leq_sym"] / rows[3]["leq_sym"] < 0.5
    assert rows[0]["rloss_sym"] < 0 < rows[3]["rloss_sym"]


# ---- the 1 % gate at its limit: a planted netlist in ngspice, and numbers ---------------
@pytest.mark.parametrize("case", list(SHIFTS))
def test_planted_netlist_at_the_limit(case):
    """M4 = M7 scaled so ngspice's Zin sits 1.05 % (fails) / 0.95 % (passes) off, above and below."""
    _need_ngspice()
    shift = SHIFTS[case]
    rows = ideal_ngspice.compare(REPO / "build" / "tests" / "hand_analysis_planted" / case,
                                 netlist=ideal_m4m7_scaled.netlist(shift))
    assert len(rows) == 6
    for r in rows:
        # the run moved Zin where it was aimed, on Leq and on Rloss (negative in set 0, positive in set 1)
        assert r["leq_spice"] / r["leq_sym"] - 1 == pytest.approx(shift, abs=1e-5), r
        assert r["rloss_spice"] / r["rloss_sym"] - 1 == pytest.approx(shift, abs=1e-5), r
        why = ideal_ngspice.zin_mismatches(r)
        if abs(shift) > TOL:
            assert len(why) == 2 and "Leq" in why[0] and "Rloss" in why[1], why
        else:
            assert why == [], why


def _row(leq_shift=0.0, rloss_shift=0.0, rloss_sym=-100.0):
    leq_sym = 80e-9
    return dict(set=0, f=100e6, leq_sym=leq_sym, rloss_sym=rloss_sym,
                leq_spice=leq_sym * (1 + leq_shift), rloss_spice=rloss_sym * (1 + rloss_shift))


@pytest.mark.parametrize("case", list(SHIFTS))
@pytest.mark.parametrize("kind", ["leq", "rloss_negative", "rloss_positive"])
def test_zin_gate_on_numbers(kind, case):
    shift = SHIFTS[case]
    row = {"leq": _row(leq_shift=shift), "rloss_negative": _row(rloss_shift=shift, rloss_sym=-100.0),
           "rloss_positive": _row(rloss_shift=shift, rloss_sym=456.25)}[kind]
    why = ideal_ngspice.zin_mismatches(row)
    if abs(shift) > TOL:
        assert len(why) == 1 and why[0].split(": ")[1].startswith("Leq" if kind == "leq" else "Rloss"), why
    else:
        assert why == [], why


def test_zin_gate_zero_rloss_uses_the_floor():
    """A symbolic Rloss of exactly 0: only the 1e-9 ohm floor separates pass from fail."""
    row = _row(rloss_sym=0.0)
    assert ideal_ngspice.zin_mismatches({**row, "rloss_spice": 0.5 * ideal_ngspice.RLOSS_ABS_TOL_OHM}) == []
    assert ideal_ngspice.zin_mismatches({**row, "rloss_spice": 2 * ideal_ngspice.RLOSS_ABS_TOL_OHM}) != []


# ---- the reconstruction: the chosen topology survives, planted variants do not ---------
A, B, C, D, IN = 1, 2, 3, 4, 5  # topology_search node numbers (0 = AC ground)
CHOSEN = dict(ties=("2", "5", "5"), v1=B, v2=A,
              fets={"1": (B, 0, C), "2": (A, B, 0), "3": (0, A, IN),
                    "5": (0, C, 0), "9": (C, D, A), "6": (D, 0, B)},
              c1=(A, B), c2=(A, C))
M4_M7 = ((IN, B, A), (B, 0, D))  # M4: d=in (through M8), s=v1, g=v2;  M7: d=v1, s=0, g=vd


def test_chosen_topology_survives_the_search():
    assert M4_M7 in ts.stage2(CHOSEN)


@pytest.mark.parametrize("variant", ["c2_on_v1", "m7_gate_v2", "m6_unmatched"])
def test_planted_topology_variants_fail(variant):
    hit = {**CHOSEN, "fets": dict(CHOSEN["fets"])}
    if variant == "c2_on_v1":
        hit["c2"] = (B, C)
    elif variant == "m7_gate_v2":
        assert ((IN, B, A), (B, 0, A)) not in ts.stage2(hit)
        return
    elif variant == "m6_unmatched":
        hit["ties"] = ("2", None, "5")
    assert M4_M7 not in ts.stage2(hit)
