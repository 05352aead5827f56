"""Hand analysis of the redesigned input stage (issue 6): M4 stacked on M7 through a node e of their own.

- The ideal netlist analysis/gyrator_ideal_stacked.cir reproduces eqs. 2-5 exactly (gm4 of the paper
  read as gm7), with the KCL facts at e and v1 (analysis/zin_stacked.identities).
- ngspice agrees within the existing 1 % gate (analysis.ideal_ngspice.zin_mismatches), with gm4 away
  from gm7 on purpose.  The gate at its limit on this netlist: tests/cases/ideal_stacked_m7_scaled.py
  moves ngspice's Zin by 1.05 % (must fail) and 0.95 % (must pass) above and below.
- Planted variants: the old stage (tests/cases/ideal_stacked_old_stage.py) still gives eqs. 2-5 with
  M4 = M7 and is broken by an M4/M7 mismatch, while the stacked stage is not; M7's gate on v2
  (tests/cases/ideal_stacked_m7_gate_v2.py) and an M9/M6 mismatch break Zin = s L + R.
- The small-signal model of the committed core analysis/core_model.py: with gds, gmb and device caps at 0
  (couplings short, bias pins ideal) it must give the symbolic Zin at its own gm (gate KNOWN_ANSWER_REL_TOL,
  cases 1.05x past and 0.95x inside on each side, planted by an M7 gm error in the model) and, matched,
  eqs. 4-5 exactly, with Leq's slope over C1 that of eq. 4; its residues rebuild Zin; its DC loop gain is 1
  in the ideal matched network and is the determinant's factor; the mode followed from the origin is the
  pole the dominant-pole rule picks.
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


# ---- the small-signal model of the committed core ---------------------------------------
MODEL_POINTS = {
    "tt nominal (C1 2 pF, C2 0.6 pF, trim 0)": cm.Design(),
    "ss, trim -40 uA, C2 100 fF": cm.Design(corner="ss", trim_A=-40e-6, c2=0.1e-12),
}


@pytest.mark.parametrize("point", list(MODEL_POINTS))
def test_model_known_answer(point):
    """gds, gmb, device caps -> 0, couplings short, bias pins ideal: the model's Zin is the symbolic Zin of the
    stacked netlist at its gm (unmatched: the committed core's gm1 != gm2, gm5 != gm6), at 30/100/300 MHz."""
    d = MODEL_POINTS[point]
    assert cm.known_answer_mismatches(d) == []


@pytest.mark.parametrize("point", list(MODEL_POINTS))
def test_model_known_answer_is_eqs_4_5_when_matched(point):
    """With the paper's matching forced on the gm (M1 = M2, M6 = M9 = M5) the ideal network is eqs. 4-5 exactly."""
    d = cm.matched(MODEL_POINTS[point])
    leq, rloss = cm.leq_rloss(cm.build(cm.ideal(d)))
    leq4, rloss5, _ = cm.eq4_eq5(d)
    assert leq == pytest.approx(leq4, rel=1e-9)
    assert rloss == pytest.approx(rloss5, rel=1e-6)


LEQ_SLOPE_C1_F = (0.75e-12, 1.5e-12, 2.5e-12, 3.5e-12)


def test_model_leq_slope_is_eq4_without_parasitics():
    """gds, gmb and device caps off (matched gm): Leq over C1 at a fixed C1/C2 is a line through 0 whose slope is
    eq. 4's (gm2 + gm3 + 2 gm5) / (2 gm2 gm3 gm7); with the parasitics on the slope differs (the report's
    subject), so the test also checks that the comparison is not trivially the same number."""
    base = cm.matched(cm.Design())
    ratio = base.c1 / base.c2
    g = cm.gms(base)
    slope4 = (g["M2"] + g["M3"] + 2 * g["M5"]) / (2 * g["M2"] * g["M3"] * g["M7"])
    leq = [cm.leq_rloss(cm.build(cm.ideal(replace(base, c1=c, c2=c / ratio))))[0] for c in LEQ_SLOPE_C1_F]
    slope, icpt = np.polyfit(LEQ_SLOPE_C1_F, leq, 1)
    assert slope == pytest.approx(slope4, rel=1e-9)
    assert abs(icpt) <= 1e-9 * max(leq)
    real = [cm.leq_rloss(cm.build(replace(base, c1=c, c2=c / ratio)))[0] for c in LEQ_SLOPE_C1_F]
    assert abs(np.polyfit(LEQ_SLOPE_C1_F, real, 1)[0] / slope4 - 1) > 0.05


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
    net = cm.build(cm.Design())
    lam, r = cm.residues(net)
    for f in (1e6, 100e6, 1e9):
        s = 2j * math.pi * f
        z = cm.zin(net, f)
        assert abs(np.sum(r / (s - lam)) - z) <= 1e-6 * abs(z)


def test_model_loop_gain_is_one_in_the_ideal_matched_network():
    d = cm.ideal(cm.matched(cm.Design()))
    assert cm.loop_gain_dc(d, r_port=0) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("trim_uA", [-60.0, 0.0, 40.0])
def test_model_loop_gain_is_the_determinant_factor(trim_uA):
    """det G = det G_broken (1 - A0) in the mid-band picture (M1's control taken off v3): a real pole crosses
    the origin exactly where A0 crosses 1."""
    d = cm.Design(trim_A=trim_uA * 1e-6)
    net = cm.build(replace(d, couplings="short", bench=False))
    gm1 = net.devices["M1"]["gm"]
    gb = net.G.copy()
    gb[net.idx("v1"), net.idx("v3")] -= gm1
    a0 = cm.loop_gain_dc(d)
    assert np.linalg.det(net.G) == pytest.approx(np.linalg.det(gb) * (1.0 - a0), rel=1e-7)


def test_model_mode_is_followed_from_the_origin():
    """The mode of the ideal matched network sits at s = 0; followed as mismatch and parasitics are switched on it
    is the pole the dominant-pole rule picks (the rule the schematic comparison uses), and the mode term plus
    the rest give Zin at 100 MHz."""
    d = cm.Design()
    p = cm.mode_pole(d)
    assert abs(p - cm.mode_dominant(d)) <= 1e-6 * abs(p)
    lam0, _ = cm.residues(cm.build(cm._toward(replace(d, couplings="short", bench=False), 1e-6)))
    assert min(abs(lam0)) <= 1e-5 * abs(p)
    lam, r = cm.residues(cm.build(d))
    k = int(np.argmin(abs(lam - p)))
    w = 2 * math.pi * cm.F_HZ
    z = cm.zin(cm.build(d), cm.F_HZ)
    assert abs(np.sum(r / (1j * w - lam)) - z) <= 1e-6 * abs(z)
    assert abs(lam[k] - p) <= 1e-6 * abs(p)


# ---- the model's device figures: the VDS-axis tables at each FET's own operating point ----------------------------
def band2_modelled() -> bool:
    """core_model models band 2 as MPIB (gate vbp) feeding the port through the switch MPSW (the study-B core) or as
    MPIB mirroring the diode MRB at the ibb sink's current into e (the study-C core)."""
    return cm.band2_path(cm.load_core()) == "port" or (cm.band2_path(cm.load_core()) == "e" and cm.load_bias().I_band > 0)


BAND2 = cm.Design(band=2, trim_A=-15.4e-6, c1=1.57e-12, c2=0.254e-12)
OP_POINTS = {
    "tt band 1 (60 nH code)": cm.Design(trim_A=-13.76e-6, c1=2.25e-12, c2=0.445e-12),
    "ss trim +20 uA": cm.Design(corner="ss", trim_A=20e-6),
    **({"tt band 2 (40 nH code)": BAND2} if band2_modelled() else {}),
}


def test_band2_is_modelled_or_refused():
    """Band 2: modelled (MPIB through MPSW into the port, or MPIB mirroring MRB into e: MPIB carries current) or refused
    with NotImplementedError (another band-2 path): never a silent band-1 answer."""
    if band2_modelled():
        assert BAND2.op().currents["MPIB"] > 100e-6
    else:
        with pytest.raises(NotImplementedError):
            BAND2.op()


#: conducting FETs that are not read from the VDS-axis tables, and why (the model takes the |VDS| = 0.9 V tables)
NON_VDS_DEVICES = {"MSWB": "the study-C band switch, nfet_01v8 (source ibb ~0.8 V above its body, VDS ~0.24 V): no "
                           "VDS table for the regular nfet; the |VDS| = 0.9 V table shifted by its body effect"}


@pytest.mark.parametrize("point", list(OP_POINTS))
def test_model_fets_use_the_vds_tables(point):
    """Every conducting FET of the core takes gm, gds and its charge matrix from the VDS-axis table at its own
    (L, finger W), at VSB 0 (its body on its source: the table's condition), at the |VGS|, |VDS| of the hand
    operating point; every MOS capacitor takes the MOS-capacitor table."""
    from devices import gmid
    d = OP_POINTS[point]
    op = d.op()
    n_on = 0
    for f in cm.load_core().fets:
        p = op.dev[f.name]
        if f.d == f.s == f.b:
            assert gmid.has_moscap(f.dev, d.corner, f.L, f.W / f.nf, f.nf), f.name
            continue
        if not p["on"]:
            continue
        n_on += 1
        if f.name in NON_VDS_DEVICES:
            continue
        assert cm.has_vds_table(f, d.corner) and gmid.has_block_vds(f.dev, d.corner, f.L, f.W / f.nf), f.name
        assert p.get("cmat3") is not None and p["gmb"] == 0.0 and p["vsb"] == 0.0, f.name
        assert f.b == f.s or f.name == "MPIB", f"{f.name}: body {f.b} off its source {f.s}"
        assert p["vgs"] == pytest.approx(op.vgs[f.name], abs=1e-12) and p["vds"] == pytest.approx(op.vds[f.name], abs=1e-12)
    assert n_on >= 10 + (2 if d.band == 2 else 0)
    assert not [f.name for f in cm.load_core().fets if f.name in NON_VDS_DEVICES and op.dev[f.name]["on"]
                and cm.has_vds_table(f, d.corner)]


@pytest.mark.parametrize("point", list(OP_POINTS))
def test_hand_op_is_self_consistent(point):
    """The hand operating point's currents are what each FET carries at its own terminal |VGS|, |VDS| (the tables
    behind the extra series resistance; the band switch MSWB, whose source ibb sits above its body, at its VSB through
    the body-effect shift), and KCL holds at v2, v3 and the port."""
    d = OP_POINTS[point]
    op = d.op()
    core = cm.load_core()
    for f in core.fets:
        i = op.currents[f.name]
        if i > 0 and not (f.d == f.s == f.b):         # MSWB too: ibb solved with its body effect (VSB = ibb)
            assert cm.ids(f, d.corner, op.vgs[f.name], op.vds[f.name], op.vsb[f.name]) == pytest.approx(i, rel=2e-3), f.name
    c, v = op.currents, op.volts
    assert c["MP2"] == pytest.approx(c["M2"] + c["M3"], rel=1e-9)
    assert c["M5"] == pytest.approx(c["M9"] + c["MTN"] - c["MTP"], rel=1e-9)
    i_rt9 = (v["in"] - v["g9"]) / core.passive("RT9").value
    assert c["M7"] == pytest.approx(c["MPI"] + c["MPIB"] - i_rt9, rel=1e-6)      # either band-2 path
    assert (c["MPIB"] > 100e-6) is (d.band == 2)
    path = cm.band2_path(core)
    if path == "e":                                   # study C: MPIB feeds e, M7 = M4 + MPIB, the port sees M4
        i_rt9 = (v["in"] - v["g9"]) / core.passive("RT9").value
        assert c["M4"] == pytest.approx(c["MPI"] - i_rt9, rel=1e-6)


def test_model_known_answer_other_points():
    """At the band-1 code, at ss with the trim sinking and (when modelled) in band 2: the ideal network is still the
    symbolic Zin at the model's gm."""
    for d in OP_POINTS.values():
        assert cm.known_answer_mismatches(d) == []
