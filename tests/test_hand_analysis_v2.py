"""Hand analysis of the redesigned input stage (issue 6): M4 stacked on M7 through a node e of their own.

- The ideal netlist analysis/gyrator_ideal_stacked.cir reproduces eqs. 2-5 exactly (gm4 of the paper
  read as gm7), with the KCL facts at e and v1 (analysis/zin_stacked.identities).
- ngspice agrees within the existing 1 % gate (analysis.ideal_ngspice.zin_mismatches), with gm4 away
  from gm7 on purpose.  The gate at its limit on this netlist: tests/cases/ideal_stacked_m7_scaled.py
  moves ngspice's Zin by 1.05 % (must fail) and 0.95 % (must pass) above and below.
- Planted variants: the old stage (tests/cases/ideal_stacked_old_stage.py) still gives eqs. 2-5 with
  M4 = M7 and is broken by an M4/M7 mismatch, while the stacked stage is not; M7's gate on v2
  (tests/cases/ideal_stacked_m7_gate_v2.py) and an M9/M6 mismatch break Zin = s L + R.
- The small-signal model analysis/core_model.py: with gds, gmb and device caps at 0 it must give the
  symbolic Zin (gate KNOWN_ANSWER_REL_TOL, cases 1.05x past and 0.95x inside on each side, planted by
  an M7 gm error in the model); its residues rebuild Zin; its DC loop gain is 1 in the ideal network
  and crosses 1 exactly where a pole crosses the origin.
Nothing is skipped; a missing ngspice fails with 'nokit'.
"""
from __future__ import annotations

import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from analysis import core_model as cm, ideal_ngspice as ng, zin_stacked, zin_symbolic as zs  # noqa: E402

sys.path.insert(0, str(REPO / "tests" / "cases"))
import ideal_stacked_m7_gate_v2  # noqa: E402
import ideal_stacked_m7_scaled  # noqa: E402
import ideal_stacked_old_stage  # noqa: E402

G = zs.GM
TOL = ng.ZIN_REL_TOL
SHIFTS = {"above_past": +TOL * 1.05, "above_inside": +TOL * 0.95,
          "below_past": -TOL * 1.05, "below_inside": -TOL * 0.95}
KA = cm.KNOWN_ANSWER_REL_TOL
KA_SHIFTS = {"above_past": +KA * 1.05, "above_inside": +KA * 0.95, "below_past": -KA * 1.05, "below_inside": -KA * 0.95}


@pytest.fixture(scope="module")
def identities():
    return zin_stacked.identities()


IDENTITY_NAMES = (
    "eq.2 V1", "eq.3 V2", "eq.4 Leq (gm4 -> gm7)", "eq.5 Rloss, K=1 (gm4 -> gm7)",
    "eq.4 Leq with M4=M7, as printed", "eq.5 Rloss with M4=M7, K=1, as printed", "v4 = V2 - V1",
    "KCL e: i4 = i7", "port current = gm7 v4", "KCL v1: i1 - i2 = s C1 (V2 - V1)", "V1, V2 free of gm4, gm7",
    "Zin free of gm4 (unmatched too)", "gm7 Zin free of gm7 (Zin ~ 1/gm7)")


def test_every_identity_is_listed(identities):
    assert sorted(identities) == sorted(IDENTITY_NAMES)


@pytest.mark.parametrize("name", IDENTITY_NAMES)
def test_stacked_identity(identities, name):
    assert identities[name] is True


def test_kcl_v1_gives_i1_equal_i2_at_dc():
    """Only M1, M2 and C1 meet at v1: their currents differ by C1's, which is zero at DC."""
    res = zs.solve_stacked(matched=True)
    assert sp.simplify((res["I_GM1"] - res["I_GM2"]).subs(zs.s, 0)) == 0


def test_identities_catch_a_wrong_solution():
    """The identity check itself fails on a wrong result (here V1 and V2 swapped)."""
    res = dict(zs.solve_stacked(matched=True))
    res["v1"], res["v2"] = res["v2"], res["v1"]
    ok = zin_stacked.identities(res)
    assert not ok["eq.2 V1"] and not ok["eq.3 V2"] and not ok["v4 = V2 - V1"]


# ---- planted topologies (symbolic) ------------------------------------------------------
def test_old_stage_still_gives_eqs_2_to_5_when_matched():
    res = zs.solve_network(ideal_stacked_old_stage.netlist(), {**zs.MATCHED_STACKED, G[7]: G[4]})
    p = zs.paper()
    leq, rloss = zs.leq_rloss(res["Zin"])
    assert sp.simplify(res["v1"] - p["v1"]) == 0 and sp.simplify(res["v2"] - p["v2"]) == 0
    assert sp.simplify(leq - p["Leq"]) == 0
    assert sp.simplify(rloss - p["Rloss"].subs(zs.K, 1)) == 0


def test_old_stage_is_broken_by_m4_m7_mismatch():
    res = zs.solve_network(ideal_stacked_old_stage.netlist(), zs.MATCHED_STACKED)   # gm4, gm7 free
    with pytest.raises(ValueError):
        zs.leq_rloss(res["Zin"])


def test_stacked_stage_survives_m4_m7_mismatch():
    """The contrast: the same free gm4, gm7 on the stacked stage still give s L + R (gm4 drops out)."""
    leq, rloss = zs.leq_rloss(zs.solve_stacked(matched=True)["Zin"])
    assert G[4] not in (leq.free_symbols | rloss.free_symbols)


def test_m7_gate_on_v2_breaks_the_inductor():
    res = zs.solve_network(ideal_stacked_m7_gate_v2.netlist(), zs.MATCHED_STACKED)
    with pytest.raises(ValueError):
        zs.leq_rloss(res["Zin"])


def test_m9_m6_mismatch_breaks_the_inductor():
    """v4 = V2 - V1 needs gm9 = gm6: M9 left free breaks Zin = s L + R."""
    res = zs.solve_network(zs.STACKED, {G[1]: G[2], G[6]: G[5]})
    with pytest.raises(ValueError):
        zs.leq_rloss(res["Zin"])


# ---- ngspice ----------------------------------------------------------------------------
def _need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("nokit: ngspice not on PATH", pytrace=False)


def _compare(tag: str, netlist: str | None = None) -> list[dict]:
    return ng.compare(REPO / "build" / "tests" / "hand_analysis_v2" / tag, netlist=netlist, source=zs.STACKED,
                      param_sets=ng.PARAM_SETS_STACKED)


def test_ngspice_agrees_with_symbolic_stacked():
    _need_ngspice()
    assert all(p["gm4"] != p["gm7"] for p in ng.PARAM_SETS_STACKED)
    rows = _compare("agree")
    assert len(rows) == len(ng.FREQS_HZ) * len(ng.PARAM_SETS_STACKED) == 6
    for r in rows:
        assert ng.zin_mismatches(r) == [], r
    assert rows[0]["rloss_sym"] < 0 < rows[3]["rloss_sym"]
    assert rows[0]["leq_sym"] / rows[3]["leq_sym"] < 0.5


@pytest.mark.parametrize("case", list(SHIFTS))
def test_planted_m7_at_the_limit(case):
    """M7's gm scaled in ngspice: Zin x (1 + shift), 1.05 % fails and 0.95 % passes, above and below."""
    _need_ngspice()
    shift = SHIFTS[case]
    rows = _compare(f"m7_{case}", ideal_stacked_m7_scaled.netlist(shift, "M7"))
    assert len(rows) == 6
    for r in rows:
        assert r["leq_spice"] / r["leq_sym"] - 1 == pytest.approx(shift, abs=1e-5), r
        assert r["rloss_spice"] / r["rloss_sym"] - 1 == pytest.approx(shift, abs=1e-5), r
        why = ng.zin_mismatches(r)
        if abs(shift) > TOL:
            assert len(why) == 2 and "Leq" in why[0] and "Rloss" in why[1], why
        else:
            assert why == [], why


def test_ngspice_m4_error_changes_nothing():
    """M4's gm halved in ngspice only: Zin stays within the gate (gm4 is not in Zin any more)."""
    _need_ngspice()
    rows = _compare("m4_half", ideal_stacked_m7_scaled.netlist(1.0, "M4"))
    for r in rows:
        assert ng.zin_mismatches(r) == [], r
        assert r["leq_spice"] / r["leq_sym"] - 1 == pytest.approx(0.0, abs=1e-5)


def test_ngspice_m7_gate_v2_fails_the_gate():
    _need_ngspice()
    rows = _compare("m7_gate_v2", ideal_stacked_m7_gate_v2.netlist())
    assert all(ng.zin_mismatches(r) for r in rows)


# ---- the small-signal model --------------------------------------------------------------
MODEL_POINTS = {
    "tt nominal": cm.Design(),
    "ss, long M2/M6, trim -40 uA, C2 100 fF": cm.Design(corner="ss", lengths=(("M2", 0.5), ("M6", 0.5)),
                                                         trim_A=-40e-6, c2=0.1e-12),
}


@pytest.mark.parametrize("point", list(MODEL_POINTS))
def test_model_known_answer(point):
    """gds, gmb, device caps -> 0: the model's Zin is the symbolic Zin of the stacked netlist at its gm
    (unmatched at ss with a trim: gm5 != gm6 there), at 30/100/300 MHz."""
    d = MODEL_POINTS[point]
    assert cm.known_answer_mismatches(d) == []


def test_model_known_answer_is_eqs_4_5_when_matched():
    d = cm.Design()
    leq, rloss = cm.leq_rloss(cm.build(replace(d, gds_scale=0.0, cap_scale=0.0)))
    leq4, rloss5, _ = cm.eq4_eq5(d)
    assert leq == pytest.approx(leq4, rel=1e-9)
    assert rloss == pytest.approx(rloss5, rel=1e-6)


@pytest.mark.parametrize("case", list(KA_SHIFTS))
def test_model_known_answer_gate_at_the_limit(case):
    """An M7 gm error of 1/(1 + x) in the model moves its Zin by exactly x: past the limit fails."""
    x = KA_SHIFTS[case]
    d = replace(cm.Design(), gm_scale=(("M7", 1.0 / (1.0 + x)),))
    why = cm.known_answer_mismatches(d)
    if abs(x) > KA:
        assert len(why) == len(cm.KNOWN_ANSWER_FREQS_HZ), why
    else:
        assert why == [], why


def test_model_m4_error_is_not_seen():
    """The model's gm4 is not in Zin either: halving it keeps the known answer."""
    assert cm.known_answer_mismatches(replace(cm.Design(), gm_scale=(("M4", 0.5),))) == []


def test_model_residues_rebuild_zin():
    net = cm.build(replace(cm.Design(), lengths=(("M2", 0.5), ("M6", 0.5))))
    lam, r = cm.residues(net)
    for f in (1e6, 100e6, 1e9):
        s = 2j * math.pi * f
        z = cm.zin(net, f)
        assert abs(np.sum(r / (s - lam)) - z) <= 1e-9 * abs(z)


def test_model_loop_gain_is_one_in_the_ideal_network():
    assert cm.loop_gain_dc(replace(cm.Design(), gds_scale=0.0, cap_scale=0.0), r_port=0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("trim_uA", [-38.0, -42.0])
def test_model_loop_gain_crossing_is_the_pole_crossing(trim_uA):
    """Into 50 ohm, the short variant crosses A0 = 1 between -38 and -42 uA of trim: the rightmost pole
    into 50 ohm is in the right half-plane exactly when A0 (50 ohm) > 1, and Z_lf < -50 ohm with it."""
    d = replace(cm.Design(), trim_A=trim_uA * 1e-6)
    a0 = cm.loop_gain_dc(d, cm.R_PORT_OHM)
    net = cm.build(d)
    unstable = cm.poles(net, cm.R_PORT_OHM).real.max() > 0
    assert unstable == (a0 > 1.0) == (cm.z_lf(net) < -cm.R_PORT_OHM)
    assert unstable == (trim_uA == -42.0)


def test_model_mode_is_followed_from_the_origin():
    """The mode pole of the ideal network is at s = 0; switched on, it stays the real pole that the
    homotopy followed, and the mode term plus the rest give Zin at 100 MHz."""
    d = cm.Design()
    p = cm.mode_pole(d)
    assert abs(p.imag) <= 1e-6 * abs(p) and p.real < 0
    m = cm.mode(d)
    lam, r = cm.residues(cm.build(d))
    k = int(np.argmin(abs(lam - p)))
    w = 2 * math.pi * cm.F_HZ
    rest = np.sum(np.delete(r / (1j * w - lam), k))
    z = cm.zin(cm.build(d), cm.F_HZ)
    assert (rest.imag / w + m.leq_mode) == pytest.approx(z.imag / w, rel=1e-9)
