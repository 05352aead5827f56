"""The continuous-code maps (sim/gyrator_core/maps.py, mapsolve.py, dut.py).

Solver, on synthetic maps with known answers (no ngspice):
  * crossings along C2 (linear data: exact; the FIRST crossing; None when not reached);
  * the flat-trim root (a map whose Leq slope over the span is linear in trim with its zero
    between two grid trims: found exactly), C1 for a target (Leq(0) linear in C1: exact), the
    band choice (the smallest target prefers the last band; a target outside the C1 range is a
    miss that reports the nearest line), the target just inside / just past the C1 range;
  * the 50-ohm margin trim (linear scan: its root; first step already inside; none);
  * the C2-invariance line: span, Leq change, lowest / highest Rloss inside the range, an end
    clipped when Rloss does not reach -R inside the range.
Figure definitions on synthetic per-target data: worst-over-targets (rloss_low = the HIGHEST of
the lowest, rloss_high = the LOWEST of the highest), Leq change = the largest, SRF = the lower of
Rloss 0 and +R at the largest target, Idd = the largest, port_stable needs every verdict stable by
both methods and the methods to agree; a missing target leaves the range figures missing.
Cross-check: every tolerance with a case just past (fails) and just inside (passes), above and
below; a factor 2, a swapped sign, min for max and a missing twin fail.
Kick: the relative floor (decay into the transient's noise reads decayed; growth does not).
Seeds (no ngspice, a fake map_op run): the map runs one deck per band, each after its own band's
seed, over the same band x trim x C1 x C2 points; a band seed drawing under IDD_STATE_FRACTION of
the previous seed (the core's second DC state) is refused, just above passes; the seed after the
map sits in the last band any chosen point uses (the middle target's point if it is there).
DUT: the bias emulation from the yaml (a design change moves the replica), the trim / band alter
lines, the cap path of an ideal C1 / a MiM XC1 and the refusal of a multiplied MiM, the pins by
name; on the real netlist (ngspice): C1 / C2 set by `alter` give the same Zin as the same values
set by the instance parameters.
"""
from __future__ import annotations

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import dut as D  # noqa: E402
import maps  # noqa: E402
import mapsolve as M  # noqa: E402
import stability as S  # noqa: E402

from pgflow import ngspice, paths  # noqa: E402

TB = paths.BUILD / "tests" / "test_maps"
SPAN = 10.0


# ------------------------------------------------------------------------------ synthetic map
# R(trim, c1, c2) = K (c2 - C0(c1)); L = L0(c1) + G (trim - T_STAR) (c2 - C0(c1))
# -> Rloss 0 at C0, the +-SPAN crossings at C0 +- SPAN/K, slope = 2 G (trim - T_STAR) SPAN / (K L0):
#    the flat trim is T_STAR exactly, L at Rloss 0 is L0(c1) = A + B c1 exactly
K, G, T_STAR, A_NH, B_NH_PER_F = 1e14, 1e13, 3.3e-6, 10.0, 25e12      # B: 25 nH/pF
TRIMS = [-20e-6, -10e-6, 0.0, 10e-6, 20e-6]
C1S = [1e-12, 2e-12, 3e-12, 4e-12]
C2S = list(np.linspace(0.05e-12, 1.5e-12, 30))


def c0(c1):
    return 0.2e-12 + 0.1 * c1


def synthetic_map(g=G, t_star=T_STAR, a=A_NH):
    rows = []
    for t in TRIMS:
        for c1 in C1S:
            for c2 in C2S:
                rows.append((t, c1, c2, K * (c2 - c0(c1)), a + B_NH_PER_F * c1 + g * (t - t_star) * (c2 - c0(c1))))
    return np.array(rows)


def test_crossing_linear_first_and_missing():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    r = np.array([-2.0, 0.0, 2.0, -2.0])
    leq = np.array([10.0, 11.0, 12.0, 13.0])
    assert M.crossing(x, r, leq, 1.0) == pytest.approx((1.5, 11.5))       # first (rising) crossing
    assert M.crossing(x, r, leq, -1.0) == pytest.approx((0.5, 10.5))
    assert M.crossing(x, r, leq, 5.0) is None


def test_line_figures_known_answer():
    c2 = np.linspace(0, 1, 11)
    r = 40.0 * (c2 - 0.5)                 # -10 at 0.25, 0 at 0.5, +10 at 0.75
    leq = 50.0 + 8.0 * c2
    f = M.line_figures(c2, r, leq, SPAN)
    assert (f["c2_lo"], f["c2_0"], f["c2_hi"]) == pytest.approx((0.25, 0.5, 0.75))
    assert (f["l_lo"], f["l0"], f["l_hi"]) == pytest.approx((52.0, 54.0, 56.0))
    assert f["slope"] == pytest.approx(4.0 / 54.0)
    assert M.line_figures(c2, 10.0 * (c2 - 0.5), leq, SPAN) is None       # +-10 not on the line


def test_flat_trim_and_c1_for_target():
    solved = M.solve_band(synthetic_map(), TRIMS, C1S, SPAN)
    assert sorted(solved) == C1S
    for c1, q in solved.items():
        assert q["trim"] == pytest.approx(T_STAR, rel=1e-9)
        assert q["l0"] == pytest.approx(A_NH + B_NH_PER_F * c1, rel=1e-9)
        assert q["c2_0"] == pytest.approx(c0(c1), rel=1e-9)
        assert q["c2_hi"] - q["c2_lo"] == pytest.approx(2 * SPAN / K, rel=1e-9)
    p = M.target_point(solved, 60.0)
    assert p["c1"] == pytest.approx((60.0 - A_NH) / B_NH_PER_F, rel=1e-9)
    assert p["trim"] == pytest.approx(T_STAR, rel=1e-9)


def test_flat_trim_negative_slope_sign():
    """The root does not depend on the sign of the slope's dependence on trim."""
    solved = M.solve_band(synthetic_map(g=-G, t_star=-7e-6), TRIMS, C1S, SPAN)
    assert all(q["trim"] == pytest.approx(-7e-6, rel=1e-9) for q in solved.values())


def test_no_flat_trim_inside_the_trim_range():
    assert M.solve_band(synthetic_map(t_star=25e-6), TRIMS, C1S, SPAN) == {}


@pytest.mark.parametrize("target,reached", [(110.0 - 1e-6, True), (110.0 + 1e-6, False),
                                            (35.0 + 1e-6, True), (35.0 - 1e-6, False)])
def test_target_just_inside_and_just_past_the_c1_range(target, reached):
    """Leq(0) spans 35..110 nH over C1 1..4 pF: a target just inside is reached, just past is not."""
    solved = {1: M.solve_band(synthetic_map(), TRIMS, C1S, SPAN)}
    ch = M.choose_points(solved, (target, 200.0, 300.0), [1])[target]
    assert ch["reached"] is reached
    if not reached:                                # the nearest line: the C1 range end
        assert ch["c1"] == (C1S[-1] if target > 100 else C1S[0])


def test_band_choice():
    """Band 2 (lower Leq: here a lower intercept) is tried first for the smallest target only."""
    s1 = M.solve_band(synthetic_map(a=A_NH), TRIMS, C1S, SPAN)        # 35..110 nH
    s2 = M.solve_band(synthetic_map(a=A_NH - 20), TRIMS, C1S, SPAN)   # 15..90 nH
    ch = M.choose_points({1: s1, 2: s2}, (40.0, 60.0, 80.0), [1, 2])
    assert [ch[t]["band"] for t in (40.0, 60.0, 80.0)] == [2, 1, 1]
    ch = M.choose_points({1: s1, 2: s2}, (20.0, 60.0, 100.0), [1, 2])
    assert ch[20.0]["band"] == 2 and ch[100.0]["band"] == 1
    ch = M.choose_points({1: s1, 2: s2}, (10.0, 60.0, 120.0), [1, 2])
    assert ch[10.0]["reached"] is False and ch[10.0]["band"] == 2 and ch[10.0]["l0"] == pytest.approx(15.0)
    assert ch[120.0]["reached"] is False and ch[120.0]["band"] == 1 and ch[120.0]["l0"] == pytest.approx(110.0)
    assert M.choose_points({1: {}, 2: {}}, (40.0, 60.0, 80.0), [1, 2])[60.0] is None


def test_margin_trim():
    trims = [0.0, 3.0, 6.0, 9.0]
    assert M.margin_trim(trims, [-70.0, -50.0, -30.0, -10.0], -40.0) == pytest.approx(4.5)
    assert M.margin_trim(trims, [-39.9, -30.0, -20.0, -10.0], -40.0) == 0.0
    assert M.margin_trim(trims, [-41.0, -45.0, -44.0, -40.1], -40.0) is None
    assert M.MARGIN_MIN_RE_OHM == -40.0


def test_invariance_line():
    c2 = np.linspace(0.1, 1.0, 91)
    r = 100.0 * (c2 - 0.4)                               # -10 at 0.3, 0 at 0.4, +10 at 0.5
    leq = 60.0 + 10.0 * (c2 - 0.4) - 40.0 * (c2 - 0.4) ** 2
    v = M.invariance(c2, r, leq, SPAN)
    assert (v["c2_lo"], v["c2_0"], v["c2_hi"]) == pytest.approx((0.3, 0.4, 0.5))
    assert v["lo_reached"] and v["hi_reached"]
    assert v["l0"] == pytest.approx(60.0)
    # Leq over the span: 58.6 at -10, 60.6 at +10, the interior maximum at c2 = 0.525 is outside
    ls = 60.0 + 10.0 * (np.array([0.3, 0.5]) - 0.4) - 40.0 * (np.array([0.3, 0.5]) - 0.4) ** 2
    assert v["shift_pct"] == pytest.approx((ls.max() - ls.min()) / 60.0 * 100, rel=1e-3)
    assert (v["r_min"], v["r_max"]) == pytest.approx((-30.0, 60.0))
    assert (v["c2_at_r_min"], v["c2_at_r_max"]) == pytest.approx((0.1, 1.0))
    # the range starts above the -10 ohm crossing: that end is clipped to the range
    keep = c2 >= 0.35
    w = M.invariance(c2[keep], r[keep], leq[keep], SPAN)
    assert w["lo_reached"] is False and w["c2_lo"] == pytest.approx(0.35) and w["r_min"] == pytest.approx(-5.0)


def test_invariance_interior_extreme_counts():
    """A Leq peak inside the span is part of the change (not only the ends)."""
    c2 = np.linspace(0.1, 1.0, 91)
    r = 100.0 * (c2 - 0.4)
    leq = 60.0 - 200.0 * (c2 - 0.4) ** 2                # symmetric: ends equal, peak at Rloss 0
    v = M.invariance(c2, r, leq, SPAN)
    assert v["shift_pct"] == pytest.approx(2.0 / 60.0 * 100, rel=1e-6)


# ------------------------------------------------------------------------------ figure definitions
def _check(srf0, srfhi, idd, verdicts=(True, True, True, True), idd_kick=None):
    fo, f5, ko, k5 = verdicts
    return dict(srf_hz=srf0, srf_hz_vdrive=srf0, idd_mA=idd, idd_mA_kick=idd if idd_kick is None else idd_kick,
                fit_open=fo, fit_50=f5, kick_open=ko, kick_50=k5), \
        dict(srf_hz=srfhi, srf_hz_vdrive=srfhi, idd_mA=idd, idd_mA_kick=idd if idd_kick is None else idd_kick,
             fit_open=fo, fit_50=f5, kick_open=ko, kick_50=k5)


def _target(l0, r_min, r_max, shift, srf0, srfhi, idd, verdicts=(True, True, True, True)):
    a, b = _check(srf0, srfhi, idd, verdicts)
    vd = {k: dict(leq_nH=l0 * (1 + shift / 100 * i / 4), rloss_ohm=0.0) for i, k in enumerate(M.SPAN_KEYS)}
    vd["0"]["leq_nH"] = l0
    vd["r_min"] = dict(leq_nH=l0, rloss_ohm=r_min)
    vd["r_max"] = dict(leq_nH=l0, rloss_ohm=r_max)
    return dict(inv=dict(l0=l0, r_min=r_min, r_max=r_max, shift_pct=shift), check={"0": a, "hi": b}, vdrive=vd)


TARGETS = (40.0, 60.0, 80.0)


def synthetic_targets(over: dict | None = None):
    pts = {40.0: _target(41.0, -25.0, 40.0, 9.0, 1.6e9, 1.5e9, 3.6),
           60.0: _target(60.0, -12.0, 45.0, 6.0, 1.2e9, 1.1e9, 3.1),
           80.0: _target(79.0, -90.0, 15.0, 3.0, 1.03e9, 0.98e9, 3.2)}
    pts.update(over or {})
    return pts


def test_figure_definitions_worst_over_targets():
    f = M.condition_figures(synthetic_targets(), TARGETS)
    assert f["leq_min_nH"] == 41.0 and f["leq_max_nH"] == 79.0
    assert f["rloss_low_ohm"] == -12.0          # the HIGHEST of the lowest (not -90: min of min)
    assert f["rloss_high_ohm"] == 15.0          # the LOWEST of the highest (not 45)
    assert f["leq_shift_c2_pct"] == 9.0         # the largest
    assert f["srf_GHz"] == pytest.approx(0.98)  # at 80 nH, the lower of Rloss 0 and +R
    assert f["idd_mA"] == 3.6                   # the largest over the codes used
    assert f["port_stable"] is True and f["port_stable_fit"] is True and f["port_stable_kick"] is True
    assert M.crosscheck(f) == []


@pytest.mark.parametrize("verdicts,fit,kick,stable", [
    ((False, True, False, True), False, False, False),     # open port unstable, both methods
    ((True, False, True, False), False, False, False),     # 50 ohm unstable, both methods
    ((True, True, False, True), True, False, False),       # the methods disagree: not stable
    ((True, True, True, None), None, None, None),          # no verdict: the figure is missing
])
def test_port_stable_needs_every_verdict_by_both_methods(verdicts, fit, kick, stable):
    t = _target(60.0, -12.0, 45.0, 6.0, 1.2e9, 1.1e9, 3.1, verdicts)
    f = M.condition_figures(synthetic_targets({60.0: t}), TARGETS)
    assert (f["port_stable_fit"], f["port_stable_kick"], f["port_stable"]) == (fit, kick, stable)
    if fit is not None and fit != kick:
        assert any(x.startswith("port_stable_fit") for x in M.crosscheck(f))


def test_a_target_without_a_point_leaves_the_range_figures_missing():
    f = M.condition_figures(synthetic_targets({60.0: None}), TARGETS)
    assert f["leq_min_nH"] == 41.0 and f["leq_max_nH"] == 79.0
    for k in ("rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct", "idd_mA", "port_stable"):
        assert f[k] is None
    assert M.crosscheck(f)


def test_vdrive_shift_is_max_minus_min_over_the_span_points():
    vd = {k: dict(leq_nH=v) for k, v in zip(M.SPAN_KEYS, (58.0, 59.0, 60.0, 62.0, 61.0))}
    assert M.vdrive_shift_pct(vd) == pytest.approx(4.0 / 60.0 * 100)


# ------------------------------------------------------------------------------ cross-check limits
BASE = dict(leq_min_nH=40.0, leq_max_nH=80.0, rloss_low_ohm=-12.0, rloss_high_ohm=15.0,
            leq_shift_c2_pct=6.0, srf_GHz=1.05, idd_mA=3.5, port_stable_fit=True)


def agreeing() -> dict:
    f = dict(BASE)
    for c in M.CHECKS:
        f[c.second] = f[c.main]
    return f


def limit_of(c: M.Check) -> float:
    a = BASE[c.main]
    return c.rel_tol * abs(a) if c.rule == "rel" else c.abs_tol + c.rel_tol * abs(a)


NUMERIC = [c for c in M.CHECKS if c.rule != "same"]


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("c", NUMERIC, ids=[c.main for c in NUMERIC])
def test_tolerance_just_past_fails_just_inside_passes(c, side):
    lim = limit_of(c)
    for k, fails in ((1.01, True), (0.99, False)):
        f = agreeing()
        f[c.second] = BASE[c.main] + side * k * lim
        bad = [x for x in M.crosscheck(f) if x.startswith(c.main + ":")]
        assert bool(bad) is fails, (c, k, side, bad)


@pytest.mark.parametrize("c", NUMERIC, ids=[c.main for c in NUMERIC])
def test_factor_2_swapped_sign_and_missing_twin_fail(c):
    for second in (2 * BASE[c.main], -BASE[c.main], None, float("nan")):
        f = agreeing()
        f[c.second] = second
        assert any(x.startswith(c.main + ":") for x in M.crosscheck(f)), (c, second)


def test_min_for_max_is_caught():
    """Taking the lowest Rloss of the HIGH end (or the highest of the low end) differs by far more
    than the tolerance on the synthetic map: the twins disagree."""
    pts = synthetic_targets()
    f = M.condition_figures(pts, TARGETS)
    wrong = dict(f, rloss_low_ohm_vdrive=min(p["inv"]["r_min"] for p in pts.values()),
                 rloss_high_ohm_vdrive=max(p["inv"]["r_max"] for p in pts.values()),
                 srf_GHz_vdrive=max(pts[80.0]["check"][k]["srf_hz"] for k in ("0", "hi")) / 1e9)
    bad = {x.split(":")[0] for x in M.crosscheck(wrong)}
    assert {"rloss_low_ohm", "rloss_high_ohm", "srf_GHz"} <= bad


def test_the_named_tolerances():
    t = {c.main: (c.rule, c.abs_tol, c.rel_tol) for c in M.CHECKS}
    assert t["leq_min_nH"] == t["leq_max_nH"] == t["srf_GHz"] == t["idd_mA"] == ("rel", 0.0, 0.02)
    assert t["rloss_low_ohm"] == t["rloss_high_ohm"] == ("abs_rel", 0.2, 0.01)
    assert t["leq_shift_c2_pct"] == ("abs_rel", 0.3, 0.05)
    assert set(M.SECOND) == set(M.FIGURES)


# ------------------------------------------------------------------------------ kick floor
def _kick(growth_per_third: float, noise: float):
    T = maps.KICK["TSTOP"]
    t = np.linspace(0, T, 30001)
    sigma = math.log(growth_per_third) / (T / 3)
    rng = np.random.default_rng(1)
    v = 1.1 + 1e-3 * np.exp(sigma * t) * np.sin(2 * np.pi * 50e6 * t) * (t > 10e-9)
    return t, v + noise * rng.standard_normal(len(t))


def test_kick_decayed_into_noise_reads_decayed_only_with_the_floor():
    t, v = _kick(1e-6, 2e-8)                     # decays 120 dB per third into 2e-8 V of noise
    assert S.kick_verdict(t, v, tstop=maps.KICK["TSTOP"]).stable is False        # noise / noise ~ 1
    assert S.kick_verdict(t, v, tstop=maps.KICK["TSTOP"], rel_floor=S.KICK_REL_FLOOR).stable is True


@pytest.mark.parametrize("growth,stable", [(0.45, True), (0.55, False), (2.0, False)])
def test_kick_floor_does_not_hide_growth(growth, stable):
    t, v = _kick(growth, 1e-9)
    k = S.kick_verdict(t, v, tstop=maps.KICK["TSTOP"], rel_floor=S.KICK_REL_FLOOR)
    assert k.stable is stable, k


# ------------------------------------------------------------------------------ the DUT
def test_trim_and_band_alter_lines():
    spec = D.load_spec()
    nl = D.STUDY_B_NETLIST
    nf = D.trim_nf(spec, nl)
    band_pin, bv = next((p, v) for p, v in D.bench_pins(spec).items() if v["kind"] == "band")
    gain2 = 1 if bv["band2_at"] == "vdd" else 0               # band 2: the pin at band2_at
    lines = D.code_lines(trim=20e-6, band=2, netlist=nl, spec=spec)
    assert f"alter i.xbias.ivtn dc = {D.fmt(20e-6 / nf['vtn'])}" in lines
    assert "alter i.xbias.ivtp dc = 0" in lines
    assert f"alter e.xbias.e{band_pin} gain = {gain2}" in lines
    lines = D.code_lines(trim=-30e-6, band=1, netlist=nl, spec=spec)
    assert f"alter i.xbias.ivtp dc = {D.fmt(30e-6 / nf['vtp'])}" in lines
    assert "alter i.xbias.ivtn dc = 0" in lines
    assert f"alter e.xbias.e{band_pin} gain = {1 - gain2}" in lines
    # the flipped polarity: band2_at vss
    spec2 = copy.deepcopy(spec)
    spec2["pins"][band_pin]["bench_value"]["band2_at"] = "vss" if gain2 else "vdd"
    assert f"alter e.xbias.e{band_pin} gain = {1 - gain2}" in D.code_lines(band=2, netlist=nl, spec=spec2)
    with pytest.raises(D.DutError):
        D.code_lines(band=3, netlist=nl, spec=spec)
    with pytest.raises(D.DutError):
        D.code_lines(c1=-1e-12, netlist=nl, spec=spec)
    assert D.code_lines(c2="$c2v", netlist=nl) == ["alter c.xdut.c2 = $c2v"]


def test_bias_replicas_follow_the_yaml():
    spec = D.load_spec()
    design = copy.deepcopy(D.load(D.STUDY_B_NETLIST).design)
    reps = {r.pin: r for r in D.bias_replicas(spec, design)}
    for pin, bv in D.bench_pins(spec).items():
        if bv["kind"] in ("mirror", "level"):
            model, *_, w, l, nf = design["devices"][bv["device"]]
            v = reps[pin].values
            assert (v["MODEL"], float(v["W"]), float(v["L"])) == (model, w / nf, l)
            assert float(v["I"]) == pytest.approx(bv["current"] / nf, rel=1e-12)
        elif bv["kind"] == "trim":
            assert reps[pin].nf == design["devices"][bv["device"]][7]
    design["devices"]["M1"][5] *= 2
    pin = next(p for p, bv in D.bench_pins(spec).items() if bv.get("device") == "M1")
    r2 = {r.pin: r for r in D.bias_replicas(spec, design)}
    assert float(r2[pin].values["W"]) == 2 * float(reps[pin].values["W"])
    text = D.render_bias_emulation(spec, design)
    assert "${" not in text and text.count(".subckt biasemu") == 1


def _netlist(tmp: Path, body: str, ports: str) -> Path:
    p = tmp / "dut.spice"
    p.write_text(f".subckt gyrator_core_b {ports}\n{body}\n.ends\n")
    return p


PORTS_SHUFFLED = "vtp bandn vss in vdd vb2 vbn6 vbp vg3 vbn1 vtn"


def test_cap_paths_and_pins_by_name(tmp_path):
    p = _netlist(tmp_path, "C1 in x 1p\nC2 x vss 1p\nRX x vss 1k", PORTS_SHUFFLED)
    d = D.load(p)
    assert d.cap_paths == {"C1": "c.xdut.c1", "C2": "c.xdut.c2"}
    assert d.line() == "XDUT vtp bandn 0 in vdd vb2 vbn6 vbp vg3 vbn1 vtn gyrator_core_b"
    p = _netlist(tmp_path, f"XC1 in x {D.MIM} W=10 L=10 MF=1 m=1\nXC2 x vss {D.MIM} W=5 L=5", PORTS_SHUFFLED)
    assert D.load(p).cap_paths == {"C1": "c.xdut.xc1.c1", "C2": "c.xdut.xc2.c1"}
    for bad in (f"XC1 in x {D.MIM} W=10 L=10 m=2\nC2 x vss 1p",          # a multiplied MiM
                "XC1 in x some_other_cap\nC2 x vss 1p",                   # not a MiM
                "C2 x vss 1p"):                                           # no C1
        with pytest.raises(D.DutError):
            D.load(_netlist(tmp_path, bad, PORTS_SHUFFLED))
    with pytest.raises(D.DutError):                                        # a pin missing
        D.load(_netlist(tmp_path, "C1 in x 1p\nC2 x vss 1p", PORTS_SHUFFLED.replace(" vtn", "")))


def test_targets_and_span_come_from_the_spec():
    spec = D.load_spec()
    (lo, mid, hi), span, f0 = maps.targets_of(spec)
    rows = {r["key"]: r for r in spec["electrical_parameters"]}
    # aimed just inside the limits (a point solved onto a limit lands a few ppm either side of it)
    assert lo == pytest.approx(rows["leq_min_nH"]["spec"]["maximum"] * (1 - maps.AIM_INSIDE), rel=1e-9)
    assert hi == pytest.approx(rows["leq_max_nH"]["spec"]["minimum"] * (1 + maps.AIM_INSIDE), rel=1e-9)
    assert lo < rows["leq_min_nH"]["spec"]["maximum"] and hi > rows["leq_max_nH"]["spec"]["minimum"]
    assert span == rows["rloss_high_ohm"]["spec"]["minimum"] == -rows["rloss_low_ohm"]["spec"]["maximum"]
    assert f0 == spec["conditions"]["frequency_MHz"] * 1e6
    assert lo < mid < hi


# ------------------------------------------------------------------------------ alter vs instance
def test_alter_equals_instance_parameters_on_the_real_netlist(spice_kit, flow):
    """The committed netlist at one point: C1 / C2 by the instance parameters (XDUT ... c1= c2=)
    and the same values by `alter` of the MiM's internal capacitor give the same Zin at f0."""
    spec = D.load_spec()
    d = D.load(D.NETLIST)
    _, _, f0 = maps.targets_of(spec)
    c1, c2 = 1.7e-12, 0.43e-12
    h = D.header("tt", "1.8", spec=spec)
    assert h.count(d.line()) == 1
    inst = h.replace(d.line(), f"{d.line()} c1={D.fmt(c1)} c2={D.fmt(c2)}")
    probe = ["IAC 0 in dc 0 ac 1", ".control", "op",
             f"print @{d.cap_paths['C1']}[capacitance] @{d.cap_paths['C2']}[capacitance]", "destroy all",
             f"ac lin 1 {D.fmt(f0)} {D.fmt(f0)}", "let zr = real(v(in))", "let zi = imag(v(in))",
             "print zr zi", ".endc", ".end"]
    code = D.code_lines(c1=c1, c2=c2, trim=-10e-6, band=1, spec=spec)
    trim = [x for x in code if "xbias" in x]
    jobs = [("\n".join([inst, *probe[:2], *trim, *probe[2:]]) + "\n", TB / "instance", "instance"),
            ("\n".join([h, *probe[:2], *code, *probe[2:]]) + "\n", TB / "alter", "alter")]
    a, b = ngspice.run_many(jobs, workers=2)
    ca = (a[f"@{d.cap_paths['C1']}[capacitance]"], a[f"@{d.cap_paths['C2']}[capacitance]"])
    cb = (b[f"@{d.cap_paths['C1']}[capacitance]"], b[f"@{d.cap_paths['C2']}[capacitance]"])
    assert ca == pytest.approx((c1, c2), rel=1e-6) and cb == pytest.approx((c1, c2), rel=1e-6)
    za, zb = complex(a["zr"], a["zi"]), complex(b["zr"], b["zi"])
    assert abs(za - zb) <= 1e-6 * abs(za), (za, zb)
    assert za.imag > 0                                     # inductive at f0


# ------------------------------------------------------------------------------ mismatch variant
def test_mismatch_header_and_seed_lines():
    spec = D.load_spec()
    h = D.mismatch_header("tt", "1.62", netlist=D.STUDY_B_NETLIST, spec=spec)
    sect = spec["conditions"]["mismatch_lib"]["tt"]
    assert f"sky130.lib.spice {sect}\n" in h and h.startswith("* gyrator_core tt 1.62 V")
    assert D.mismatch_lines(7) == ["setseed 7", "mc_source"]
    for bad in (0, -1, 1.5, "3"):
        with pytest.raises(D.DutError):
            D.mismatch_lines(bad)


def test_mismatch_seeds_differ_and_repeat(spice_kit, flow):
    """Per seed `setseed N` + `mc_source` re-draws the mismatch: seeds 1 and 2 give different
    supply currents, seed 1 again gives the first one; the code is set again after each draw."""
    spec = D.load_spec()
    lines = [D.mismatch_header("tt", "1.8", spec=spec), ".control"]
    for seed in (1, 2, 1):
        lines += D.mismatch_lines(seed) + D.code_lines(c1=1.5e-12, c2=0.4e-12, trim=-10e-6, band=1, spec=spec)
        lines += ["op"] + D.idd_lines(f"IDD {seed}") + ["destroy all"]
    lines += [".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", TB / "mismatch", "mismatch")
    idd = [float(ln.split()[2]) for ln in r.stdout.splitlines() if ln.startswith("IDD ")]
    assert len(idd) == 3
    assert idd[0] != idd[1] and idd[0] == idd[2]


def test_srf_reads_the_admittance_zero_of_a_sharp_resonance():
    """A Q ~ 400 parallel tank sampled like the maps' dense sweep (500 points/decade): the SRF from
    Im(1/Z) is within 1e-5 of the analytic one; plain linear interpolation of Im Z is not."""
    R, L, C = 2.0, 60e-9, 0.1e-12
    f_true = math.sqrt(1 / (L * C) - (R / L) ** 2) / (2 * math.pi)

    def z(f):
        w = 2 * np.pi * np.asarray(f, float)
        return 1.0 / (1.0 / (R + 1j * w * L) + 1j * w * C)
    fc = np.logspace(4, 10, 181)
    fs = np.logspace(math.log10(3e8), math.log10(5e9), 612)
    srf = maps.srf_hz((fc, z(fc)), (fs, z(fs)), "t")
    assert srf == pytest.approx(f_true, rel=1e-5)
    assert abs(maps.B.srf_refined_hz((fc, z(fc)), (fs, z(fs)), "t") / f_true - 1) > 1e-4


# ------------------------------------------------------------------------------ seeds (no ngspice)
def _bare_condition(monkeypatch, seeds_mA):
    """A Condition without a netlist: prepare() reads a fake map_op run whose IDD is the next of
    seeds_mA; header / code are plain strings."""
    c = object.__new__(maps.Condition)
    c.codes = dict(maps.STUDY_B_CODES)
    c.header = c.base_header = "* header\n"
    c.root = TB / "seeds"
    c.stats = {"runs": 0, "zin100_points": 0, "ngspice_s": 0.0}
    c.faults = {}
    c.allow = maps.ALLOW
    c.code = lambda **kw: repr(sorted(kw.items()))
    c.span = SPAN
    idd = iter(seeds_mA)

    def fake_run(deck, run_dir, name, **kw):
        return ngspice.Result(name=name, run_dir=Path(run_dir), deck_path=Path(run_dir) / "x.sp", returncode=0,
                              stdout=f"IDD 0 {next(idd) * 1e-3} 0\n", stderr="", elapsed_s=0.0,
                              measures={"in": 0.9, "xdut.v1": 0.5})
    monkeypatch.setattr(maps.ngspice, "run", fake_run)
    monkeypatch.setattr(maps.D, "render_case", lambda *a, **k: "deck")
    return c


def test_map_runs_one_deck_per_band_each_from_its_own_seed(monkeypatch):
    """The map's band-2 points are solved from a band-2 operating point (not the band-1 seed): one
    zin_lines call per band, every line of that call in that band, each after that band's seed;
    the points are the same band x trim x C1 x C2 grid as one deck for all bands."""
    c = _bare_condition(monkeypatch, [2.6, 3.6])
    calls = []

    def fake_lines(lines, tag):
        calls.append((tag, c.op["code"], lines))
        res = {k: (np.array(c2s), np.zeros(len(c2s)), np.ones(len(c2s))) for k, (_, _, _, c2s) in enumerate(lines)}
        return res, {(b, t): c.op["idd_mA"] for b, t, _, _ in lines}
    c.zin_lines = fake_lines
    monkeypatch.setattr(maps.M, "solve_band", lambda arr, trims, c1s, span: {"rows": len(arr)})
    g = maps.grids(c.codes)
    solved, idd = c.step_map(g)
    mid = (c.codes["trim_min"] + c.codes["trim_max"]) / 2
    assert [(t, code) for t, code, _ in calls] == [("map_b1", (1, mid)), ("map_b2", (2, mid))]
    for (tag, (band, _), lines) in calls:
        assert {ln[0] for ln in lines} == {band}
    got = sorted((b, t, c1, tuple(c2s)) for _, _, lines in calls for b, t, c1, c2s in lines)
    want = sorted((b, t, c1, tuple(g["c2s"])) for b in c.codes["bands"] for t in g["trims"] for c1 in g["c1s"])
    assert got == want
    assert solved == {b: {"rows": len(g["trims"]) * len(g["c1s"]) * len(g["c2s"])} for b in (1, 2)}
    assert c.stats["seed_idd_mA"] == pytest.approx({1: 2.6, 2: 3.6})
    assert ".nodeset v(xdut.v1)" in c.header


@pytest.mark.parametrize("second,ok", [(2.6 * maps.IDD_STATE_FRACTION * 1.01, True),
                                       (2.6 * maps.IDD_STATE_FRACTION * 0.99, False)])
def test_a_seed_in_the_second_dc_state_is_refused(monkeypatch, second, ok):
    """A band's seed solved from the previous seed and drawing under IDD_STATE_FRACTION of it (the
    core's dead state) fails closed; just above passes."""
    c = _bare_condition(monkeypatch, [2.6, second])
    c.seed_band(1)
    if ok:
        c.seed_band(2)
        assert c.op["idd_mA"] == pytest.approx(second)
    else:
        with pytest.raises(ngspice.NgspiceError, match="second DC state"):
            c.seed_band(2)


@pytest.mark.parametrize("bands", [[1, 2], [2]])
def test_the_fallback_seed_is_solved_in_the_first_band(monkeypatch, bands):
    """When the fresh solve at the middle of the trim range fails, the fallback seed (op_default) is
    the header's default trim IN THE CONDITION'S FIRST BAND, then the middle from there (op_mid): a
    band-2-only code plan is never seeded from a band-1 operating point (z6d's plain schematic at
    tt 1.62 V: dynamic gmin failed from the band-1 seed, refused warning).  With bands [1, 2] the
    fallback is the band-1 default code as before; a first solve that works is the only run."""
    c = _bare_condition(monkeypatch, [3.3, 3.3, 3.3])
    c.codes["bands"] = bands
    runs = []
    real = maps.ngspice.run

    def run(deck, run_dir, name, **kw):
        runs.append((name, c._last_code))
        if name == "op":
            raise ngspice.NgspiceError("ngspice run 'op' failed")
        return real(deck, run_dir, name, **kw)
    c.code = lambda **kw: setattr(c, "_last_code", dict(kw)) or repr(sorted(kw.items()))
    monkeypatch.setattr(maps.ngspice, "run", run)
    c.first_seed()
    mid = c.mid_trim()
    assert runs == [("op", dict(band=bands[0], trim=mid)), ("op_default", dict(band=bands[0], trim=None)),
                    ("op_mid", dict(band=bands[0], trim=mid))]
    assert c.op["code"] == (bands[0], mid)
    # a first solve that works: one run, no fallback
    c2 = _bare_condition(monkeypatch, [3.3])
    c2.codes["bands"] = bands
    c2.first_seed()
    assert c2.op["code"] == (bands[0], mid) and c2.stats["runs"] == 1


@pytest.mark.parametrize("bands,want", [((2, 1, 1), 40.0), ((2, 2, 1), 60.0), ((1, 1, 1), 60.0),
                                        ((1, 1, 2), 80.0), ((None, 1, 1), 60.0), ((2, None, 2), 40.0)])
def test_the_seed_after_the_map_sits_in_the_last_band_used(bands, want):
    """seed_point: the last band any chosen point uses; there, the middle target's point, else the
    target nearest the middle (the lower on a tie); no chosen point: no seed."""
    targets = (40.0, 60.0, 80.0)
    chosen = {t: (None if b is None else dict(band=b, trim=t * 1e-7)) for t, b in zip(targets, bands)}
    assert maps.seed_point(chosen, targets) is chosen[want]
    assert maps.seed_point({t: None for t in targets}, targets) is None
