"""sch_par (pgflow/schpar.py): the reductions on known answers, the annotated netlist's structure,
fail-closed inputs, and the agreement gate of sim/gyrator_core/view_check.py at its limits."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import pytest

from pgflow import schpar as S

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
import view_check as VC  # noqa: E402


# ----------------------------------------------------------------- effective resistance between groups
def test_two_nodes_one_resistor():
    r = S.group_resistances(["a", "b"], [("a", "b", 7.0)], {"A": {"a": 1.0}, "B": {"b": 1.0}})
    assert r[("A", "B")] == pytest.approx(7.0)


def test_distributed_injection_known_answer():
    """A group of two finger nodes, each 10 ohm from a common node c, against c: the fingers carry
    half the current each, so R = 10 / 2 = 5 ohm (shorting them would give the same here), and with the
    fingers 10 and 30 ohm away the energy average is (10 + 30) / 4 = 10 ohm (a short would give 7.5)."""
    res = [("f1", "c", 10.0), ("f2", "c", 10.0)]
    r = S.group_resistances(["c", "f1", "f2"], res, {"F": {"f1": 0.5, "f2": 0.5}, "C": {"c": 1.0}})
    assert r[("F", "C")] == pytest.approx(5.0)
    res = [("f1", "c", 10.0), ("f2", "c", 30.0)]
    r = S.group_resistances(["c", "f1", "f2"], res, {"F": {"f1": 0.5, "f2": 0.5}, "C": {"c": 1.0}})
    assert r[("F", "C")] == pytest.approx(10.0)


def test_kron_recovers_a_delta():
    """The effective resistances of a triangle 10 / 20 / 30 ohm give the triangle back."""
    ra, rb, rc = 10.0, 20.0, 30.0          # ab, bc, ca
    def par(x, y):
        return x * y / (x + y)
    pair = {("A", "B"): par(ra, rb + rc), ("B", "C"): par(rb, ra + rc), ("A", "C"): par(rc, ra + rb)}
    br = S.kron(["A", "B", "C"], pair)
    assert br[("A", "B")] == pytest.approx(ra) and br[("B", "C")] == pytest.approx(rb)
    assert br[("A", "C")] == pytest.approx(rc)


def test_kron_refuses_a_non_network():
    """Pair resistances that violate the triangle inequality badly are no network: negative branch."""
    pair = {("A", "B"): 1.0, ("B", "C"): 1.0, ("A", "C"): 10.0}
    with pytest.raises(S.SchParError, match="negative"):
        S.kron(["A", "B", "C"], pair)


def test_star_network_is_exact_for_its_omega():
    nr = S.star_network({"M1.d": 3.0, "M2.s": 5.0}, "v1")
    assert nr.hub == S.CENTRE
    assert nr.omega["M1.d|M2.s"] == pytest.approx(8.0)
    assert nr.branches == {"M1.d|x": 3.0, "M2.s|x": 5.0}


def test_star_network_refuses_a_non_positive_resistance():
    with pytest.raises(S.SchParError):
        S.star_network({"M1.d": 0.0}, "v1")


def test_disconnected_net_fails():
    assert not S._connected(["a", "b", "c"], [("a", "b", 1.0)])


# ----------------------------------------------------------------- the json form
def _par() -> S.Parasitics:
    nr = S.net_network(["M2.s", "M1.d", "pin"], {("M2.s", "M1.d"): 8.0, ("M2.s", "pin"): 3.0,
                                                 ("M1.d", "pin"): 7.0}, "v1")
    return S.Parasitics(nets={"v1": nr}, caps={("v1", "vss"): 50e-15})


def test_json_round_trip():
    p = _par()
    q = S.Parasitics.from_json(json.loads(json.dumps(p.to_json())))
    assert q.nets["v1"].branches == pytest.approx(p.nets["v1"].branches)
    assert q.caps == p.caps


@pytest.mark.parametrize("edit", ["negative_r", "unknown_group", "negative_c", "missing_caps", "bad_hub"])
def test_json_garbled_fails(edit):
    d = _par().to_json()
    if edit == "negative_r":
        k = next(iter(d["nets"]["v1"]["branches"]))
        d["nets"]["v1"]["branches"][k] = -1.0
    elif edit == "unknown_group":
        d["nets"]["v1"]["omega"]["M9.d|pin"] = 3.0
    elif edit == "negative_c":
        d["caps"]["v1|vss"] = -1e-15
    elif edit == "missing_caps":
        del d["caps"]
    else:
        d["nets"]["v1"]["hub"] = "M7.g"
    with pytest.raises(S.SchParError):
        S.Parasitics.from_json(d)


def test_star_summary_is_exact_for_three_groups():
    t = _par().term_r()
    assert t[("M2", "s")] + t[("M1", "d")] == pytest.approx(8.0)
    assert t[("M2", "s")] + t[("pin", "v1")] == pytest.approx(3.0)
    assert t[("M1", "d")] + t[("pin", "v1")] == pytest.approx(7.0)


def test_spice_numbers():
    assert S.PL_number("0.21511p") == pytest.approx(0.21511e-12)
    assert S.PL_number("2.38716k") == pytest.approx(2387.16)
    with pytest.raises(ValueError):
        S.PL_number("p3")


# ----------------------------------------------------------------- the agreement gate (view_check.compare)
REF = [dict(leq_nH=60.0, rloss_ohm=10.0, srf_GHz=1.0)]


def _pt(**kw):
    return [dict(REF[0], **kw)]


@pytest.mark.parametrize("key,inside,past", [
    ("leq_nH", 60.0 * (1 + 0.99 * VC.TOL["leq_rel"]), 60.0 * (1 + 1.01 * VC.TOL["leq_rel"])),
    ("leq_nH", 60.0 * (1 - 0.99 * VC.TOL["leq_rel"]), 60.0 * (1 - 1.01 * VC.TOL["leq_rel"])),
    ("rloss_ohm", 10.0 + 0.99 * (VC.TOL["rloss_abs_ohm"] + VC.TOL["rloss_rel"] * 10.0),
     10.0 + 1.01 * (VC.TOL["rloss_abs_ohm"] + VC.TOL["rloss_rel"] * 10.0)),
    ("rloss_ohm", 10.0 - 0.99 * (VC.TOL["rloss_abs_ohm"] + VC.TOL["rloss_rel"] * 10.0),
     10.0 - 1.01 * (VC.TOL["rloss_abs_ohm"] + VC.TOL["rloss_rel"] * 10.0)),
    ("srf_GHz", 1.0 * (1 + 0.99 * VC.TOL["srf_rel"]), 1.0 * (1 + 1.01 * VC.TOL["srf_rel"])),
    ("srf_GHz", 1.0 * (1 - 0.99 * VC.TOL["srf_rel"]), 1.0 * (1 - 1.01 * VC.TOL["srf_rel"])),
])
def test_agreement_gate_at_its_limits(key, inside, past):
    assert VC.compare(_pt(**{key: inside}), REF) == []
    assert VC.compare(_pt(**{key: past}), REF) != []


def test_agreement_gate_one_point_of_three():
    """Three points, the middle one just past on Rloss: caught, the others pass."""
    ref = REF * 3
    view = [dict(REF[0]), dict(REF[0], rloss_ohm=10.0 + 1.01 * (VC.TOL["rloss_abs_ohm"] + 0.5)), dict(REF[0])]
    bad = VC.compare(view, ref)
    assert len(bad) == 1 and bad[0].startswith("point 1")


@pytest.mark.parametrize("what", ["factor2_leq", "sign_rloss", "missing_srf", "nan", "fewer_points"])
def test_agreement_gate_gross_errors(what):
    if what == "factor2_leq":
        view = _pt(leq_nH=120.0)
    elif what == "sign_rloss":
        view = _pt(rloss_ohm=-10.0)
    elif what == "missing_srf":
        view = _pt(srf_GHz=None)
    elif what == "nan":
        view = _pt(leq_nH=math.nan)
    else:
        view = []
    assert VC.compare(view, REF) != []
