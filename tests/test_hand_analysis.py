"""Hand analysis as code: the ideal-VCCS netlist reproduces eqs. 2-5 exactly and ngspice agrees.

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


def test_ngspice_agrees_with_symbolic():
    if shutil.which("ngspice") is None:
        pytest.fail("nokit: ngspice not on PATH", pytrace=False)
    rows = ideal_ngspice.compare(REPO / "build" / "tests" / "hand_analysis")
    assert len(rows) == len(ideal_ngspice.FREQS_HZ) * len(ideal_ngspice.PARAM_SETS) == 6
    for r in rows:
        assert r["leq_spice"] == pytest.approx(r["leq_sym"], rel=0.01), r
        assert r["rloss_spice"] == pytest.approx(r["rloss_sym"], rel=0.01, abs=1e-9), r
    # the two parameter sets really differ (a check that only compares one point proves little)
    assert rows[0]["leq_sym"] / rows[3]["leq_sym"] < 0.5
    assert rows[0]["rloss_sym"] < 0 < rows[3]["rloss_sym"]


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
