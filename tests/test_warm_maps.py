"""The post-layout maps method (sim/gyrator_core/maps.py --warm): Zin(C1, C2) from a bilinear fit of
9 simulated points per band and trim, a local trim / C1 solve from the schematic's final points, the
schematic run's own inv / wide / vdrive steps, and the voltage-driven bench's pole fit as the
stability twin.

  * the bilinear fit recovers a bilinear function exactly and refuses one that is not bilinear: a
    misfit just past BILIN_TOL fails, just inside passes;
  * run on the SCHEMATIC (the flow's warm_check step), the method gives the full maps' figures at
    tt 1.8 V: the independent check of the method (a factor of 2, a swapped sign or min for max
    would show);
  * the post-layout views' figures are in figures.json beside the schematic's (pex_c, pex_rc), each
    with its own cross-check clean.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "sim" / "gyrator_core"))

import maps as M  # noqa: E402

from pgflow import coreflow, ngspice  # noqa: E402

COEF = np.array([20 + 30j, -4 + 2j, 8 - 1j, 0.5 + 0.2j, 0.05 - 0.02j, 0.03 + 0.01j, -0.004 + 0.002j])


def _rows(extra: float = 0.0):
    rows = []
    for c1 in (0.8e-12, 2e-12, 5e-12):
        for c2 in (0.05e-12, 0.3e-12, 2e-12):
            z = M.bilinear_eval(dict(coef=COEF, ref=(2e-12, 0.3e-12)), c1, c2)
            rows.append((c1, c2, complex(z) * (1 + extra * (c1 / 2e-12) ** 2)))
    return rows


def test_bilinear_fit_recovers_a_bilinear_function():
    fit = M.bilinear_fit(_rows())
    rng = np.random.default_rng(7)
    c1 = rng.uniform(0.6e-12, 5e-12, 50)
    c2 = rng.uniform(0.04e-12, 2.2e-12, 50)
    want = M.bilinear_eval(dict(coef=COEF, ref=(2e-12, 0.3e-12)), c1, c2)
    got = M.bilinear_eval(fit, c1, c2)
    assert np.max(np.abs(got - want) / np.abs(want)) < 1e-9


def _misfit(eps):
    try:
        return M.bilinear_fit(_rows(eps))["misfit"]
    except ngspice.NgspiceError:
        return None


def test_bilinear_misfit_just_past_the_tolerance_fails_just_inside_passes():
    e0 = 1e-4
    with pytest.raises(ngspice.NgspiceError):
        M.bilinear_fit(_rows(e0))                   # far outside
    # the misfit is linear in a small perturbation: find the one at the tolerance
    m_small = None
    e = 1e-9
    while m_small is None or m_small == 0:
        m_small = _misfit(e)
        e *= 10
    e /= 10
    e_tol = e * M.BILIN_TOL / m_small
    assert _misfit(e_tol * 0.95) is not None        # just inside: fits
    assert _misfit(e_tol * 1.05) is None            # just past: refused


WARM_FIGS = ("leq_min_nH", "leq_max_nH", "rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct", "srf_GHz", "idd_mA")
TOL = {"leq_min_nH": 0.005, "leq_max_nH": 0.005, "rloss_low_ohm": 0.5, "rloss_high_ohm": 0.5,
       "leq_shift_c2_pct": 0.2, "srf_GHz": 0.005, "idd_mA": 0.005}


def test_warm_method_on_the_schematic_gives_the_maps_figures(flow):
    assert flow["warm_check"].returncode == 0, flow["warm_check"].stdout[-3000:]
    full = json.loads(coreflow.FIGURES.read_text())["schematic"]["tt"]["1.8"]
    warm = json.loads((coreflow.WARM_CHECK / "figures.json").read_text())["pex_c"]["tt"]["1.8"]
    for k in WARM_FIGS:
        a, b = full[k], warm[k]
        assert a is not None and b is not None, k
        tol = TOL[k] if k.endswith("ohm") or k.endswith("pct") else TOL[k] * abs(a)
        assert abs(a - b) <= tol, (k, a, b)
    assert warm["port_stable"] == full["port_stable"]


@pytest.mark.parametrize("view", ["pex_c", "pex_rc"])
def test_post_layout_views_are_reported(flow, view):
    assert flow[f"maps_{view}"].returncode in (0, 1), flow[f"maps_{view}"].stderr[-3000:]
    data = json.loads(coreflow.FIGURES.read_text())
    assert view in data and "tt" in data[view] and "1.8" in data[view]["tt"]
    meta = data["meta"][f"maps_{view}"]
    assert meta["view"] == view and meta["warm"]


# ---------------------------------------------------------------------------------------------------
# targets out of reach: the best figure and the code where it was found (figures.json .../unreached)
# ---------------------------------------------------------------------------------------------------
import math  # noqa: E402

import mapsolve as MS  # noqa: E402

from pgflow import spec as SP  # noqa: E402

CODES = dict(c1_min=0.6e-12, c1_max=5e-12, c2_min=0.04e-12, c2_max=2.2e-12, bands=[1, 2],
             trim_min=-140e-6, trim_max=80e-6)
F0 = 100e6
W9 = 2 * math.pi * F0 * 1e-9
LK = 20.0           # nH per pF: Leq = LK * C1 (60 nH at C1 = 3 pF; 100 nH at the C1 range's top)
RK = 10.0           # ohm per pF of C2


def zlin(r0: float):
    """Zin = r0 + RK C2 + j w LK C1 (C in pF): Rloss at Leq = 60 nH is lowest at the smallest C2."""
    return lambda c1, c2: (r0 + RK * c2 * 1e12) + 1j * W9 * LK * c1 * 1e12 + 0 * c1 * c2


@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["band1-first", "band2-first"])
def test_best_at_leq_is_the_code_nearest_rloss0_either_order(order):
    """Of two fits the one nearer Rloss 0 at Leq = 60 nH (r0 25 against 40), whichever comes first;
    the C1 solved for the Leq, the C2 at the range's end where Rloss is lowest."""
    fits = {(b, [10e-6, 80e-6][b - 1]): zlin({1: 40.0, 2: 25.0}[b]) for b in order}
    best = MS.best_at_leq(fits, CODES, F0, 60.0)
    assert best["band"] == 2 and best["trim"] == 80e-6
    assert best["rloss"] == pytest.approx(25.0 + RK * 0.04, abs=1e-6)
    assert best["c1"] == pytest.approx(3e-12, rel=1e-6) and best["c2"] == pytest.approx(0.04e-12)
    assert best["straddles"] is False


def test_best_at_leq_below_zero_and_straddling():
    """All below 0: the highest (nearest 0) at the largest C2; Rloss crossing 0 inside the range: ~0
    and marked reachable."""
    best = MS.best_at_leq({(1, 0.0): zlin(-40.0), (2, 0.0): zlin(-25.0)}, CODES, F0, 60.0)
    assert best["band"] == 2 and best["rloss"] == pytest.approx(-25.0 + RK * 2.2, abs=1e-6)
    assert best["c2"] == pytest.approx(2.2e-12) and best["straddles"] is False
    best = MS.best_at_leq({(1, 0.0): zlin(-5.0)}, CODES, F0, 60.0)
    assert abs(best["rloss"]) < RK * 0.05 and best["straddles"] is True


@pytest.mark.parametrize("factor,found", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["just-inside", "just-past"])
def test_best_at_leq_just_inside_and_just_past_the_c1_range(factor, found):
    """Leq reaches LK x C1_max = 100 nH at the top of the C1 range: a target just below is found, just
    above it is not (and then the nearest Leq is the range's end)."""
    fits = {(1, 0.0): zlin(30.0)}
    l_top = LK * CODES["c1_max"] * 1e12
    best = MS.best_at_leq(fits, CODES, F0, l_top * factor)
    assert (best is not None) is found
    if not found:
        near = MS.nearest_leq(fits, CODES, F0, l_top * factor)
        assert near["leq"] == pytest.approx(l_top) and near["c1"] == pytest.approx(CODES["c1_max"])


def test_code_text():
    assert MS.code_text(2, 80e-6, 4.96e-12, 60e-15) == "band 2, trim +80 uA, C1 4.96 pF, C2 60 fF"
    assert MS.code_text(1, -15.4e-6, 0.75e-12, 1.25e-12) == "band 1, trim -15.4 uA, C1 750 fF, C2 1.25 pF"


TGTS = (39.6, 60.0, 80.8)


def _r0(t, best, band=1):
    return MS.out_of_reach(t, "rloss0", best, band, 80e-6, 3e-12, 0.05e-12, 10.0)


def _span(t, goal, best):
    return MS.out_of_reach(t, goal, best, 1, -10e-6, 3e-12, 2.2e-12 if goal == "span_lo" else 0.04e-12, 10.0)


NONE_FIGS = {k: None for k in MS.FIGURE_TARGETS}


def test_a_missing_figure_carries_the_record_of_its_target():
    """Only 60 nH out of reach: every figure over all targets carries its record; the 40 / 80 nH
    figures (made) carry none.  Every record written is one pgflow.spec reads as well formed."""
    figs = dict(NONE_FIGS, leq_min_nH=39.6, leq_max_nH=80.8, srf_GHz=1.1)
    got = MS.unreached_by_figure([_r0(60.0, 35.3)], TGTS, figs)
    assert set(got) == {"rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct", "idd_mA", "port_stable"}
    rec = got["idd_mA"]
    assert rec == dict(goal="rloss0", what="Rloss 0 at 60 nH", target=0.0, best=35.3, unit="ohm",
                       at="band 1, trim +80 uA, C1 3 pF, C2 50 fF", also=[])
    for r in got.values():
        assert SP._record_problem(r) is None


@pytest.mark.parametrize("swap", [False, True], ids=["in-order", "swapped"])
def test_the_worst_target_is_picked_either_order(swap):
    """40 and 80 nH out of reach (+20 / +41 ohm): the 40 / 80 nH figures each take their own, the
    all-target figures the farther (+41) with the other in `also`, whichever comes first."""
    recs = [_r0(39.6, 20.0), _r0(80.8, 41.0)]
    got = MS.unreached_by_figure(recs[::-1] if swap else recs, TGTS, dict(NONE_FIGS))
    assert got["leq_min_nH"]["best"] == 20.0 and got["leq_max_nH"]["best"] == 41.0
    assert got["srf_GHz"]["best"] == 41.0
    for k in ("rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct", "idd_mA", "port_stable"):
        assert got[k]["best"] == 41.0 and got[k]["also"] == ["Rloss 0 at 39.6 nH out of reach"], k
    # below zero the distance counts: -30 is farther than +20
    recs = [_r0(39.6, 20.0), _r0(60.0, -30.0)]
    got = MS.unreached_by_figure(recs[::-1] if swap else recs, TGTS, dict(NONE_FIGS))
    assert got["idd_mA"]["best"] == -30.0


@pytest.mark.parametrize("swap", [False, True], ids=["in-order", "swapped"])
def test_span_ends_ride_on_their_figures_either_order(swap):
    """Every target reached at Rloss 0, -10 ohm out of reach at 39.6 nH (-5) and 80.8 nH (-8): the
    lowest-Rloss figure carries the worse (-5, the figure itself), nothing else does; +10 out of reach
    rides on the highest-Rloss figure only."""
    figs = dict(leq_min_nH=39.6, leq_max_nH=80.8, rloss_low_ohm=-5.0, rloss_high_ohm=7.0, leq_shift_c2_pct=3.0,
                srf_GHz=1.1, idd_mA=3.0, port_stable=True)
    recs = [_span(39.6, "span_lo", -5.0), _span(80.8, "span_lo", -8.0), _span(60.0, "span_hi", 7.0)]
    got = MS.unreached_by_figure(recs[::-1] if swap else recs, TGTS, figs)
    assert set(got) == {"rloss_low_ohm", "rloss_high_ohm"}
    assert got["rloss_low_ohm"]["best"] == -5.0 == figs["rloss_low_ohm"]
    assert got["rloss_low_ohm"]["what"] == "Rloss -10 ohm at 39.6 nH"
    assert got["rloss_low_ohm"]["also"] == ["Rloss -10 ohm at 80.8 nH out of reach"]
    assert got["rloss_high_ohm"]["best"] == 7.0 and got["rloss_high_ohm"]["target"] == 10.0
    for r in got.values():
        assert SP._record_problem(r) is None


def test_rloss0_out_of_reach_is_worse_than_a_span_end_either_order():
    figs = dict(NONE_FIGS, leq_min_nH=39.6, leq_max_nH=80.8, srf_GHz=1.1)
    recs = [_span(39.6, "span_lo", -2.0), _r0(60.0, 0.5)]      # the span end 8 ohm short, Rloss 0 0.5 ohm
    for rs in (recs, recs[::-1]):
        got = MS.unreached_by_figure(rs, TGTS, figs)
        assert got["rloss_low_ohm"]["goal"] == "rloss0"
        assert got["rloss_low_ohm"]["also"] == ["Rloss -10 ohm at 39.6 nH out of reach"]


def test_a_made_figure_carries_no_record():
    """A figure made from a point (a nearest point too) is judged as measured: no record rides on it,
    and a missing figure without any record of its targets stays without one (not measured)."""
    figs = dict(leq_min_nH=39.6, leq_max_nH=80.3, rloss_low_ohm=-20.0, rloss_high_ohm=20.0, leq_shift_c2_pct=3.0,
                srf_GHz=1.1, idd_mA=3.0, port_stable=True)
    leq = MS.out_of_reach(80.8, "leq", 80.3, 1, 0.0, 5e-12, 0.5e-12, 10.0)
    assert MS.unreached_by_figure([leq], TGTS, figs) == {}
    assert MS.unreached_by_figure([], TGTS, dict(NONE_FIGS)) == {}
    # a span record alone does not explain a figure that could not be made
    assert "idd_mA" not in MS.unreached_by_figure([_span(60.0, "span_lo", -5.0)], TGTS, dict(NONE_FIGS))


def test_condition_records():
    """The search's records first; a nearest point gives a Leq record; a reached point its span ends."""
    inv_ok = dict(c2_0=0.6e-12, l0=60.0, lo_reached=True, hi_reached=True, r_min=-30.0, r_max=30.0,
                  c2_at_r_min=2.2e-12, c2_at_r_max=0.04e-12)
    inv_lo = dict(inv_ok, lo_reached=False, r_min=-6.0)
    q = dict(band=1, trim=-10e-6, c1=3e-12, reached=True)
    searched = [_r0(39.6, 35.0)]
    recs = MS.condition_records(TGTS, {39.6: None, 60.0: q, 80.8: dict(q, reached=False, l0=78.0, c2_0=0.5e-12)},
                                {60.0: inv_lo, 80.8: dict(inv_ok, l0=78.0)}, 10.0, searched)
    assert [(r["target_nH"], r["goal"], r["best"]) for r in recs] == [(39.6, "rloss0", 35.0), (60.0, "span_lo", -6.0),
                                                                     (80.8, "leq", 78.0)]
    assert recs[1]["at"] == "band 1, trim -10 uA, C1 3 pF, C2 2.2 pF" and recs[1]["target"] == -10.0
    assert MS.condition_records(TGTS, {t: q for t in TGTS}, {t: inv_ok for t in TGTS}, 10.0) == []


class _FakeCondition(M.Condition):
    """A Condition without ngspice: the bilinear fits are given; a fit asked for is made from zfit."""

    def __init__(self, fits: dict, zfit):
        self.codes, self.f0, self.span, self.stats = dict(CODES), F0, 10.0, {}
        self.bilinear_fits = dict(fits)
        self.asked = []
        self.zfit = zfit

    def zin_lines_bilinear(self, lines, tag):
        for band, trim, *_ in lines:
            if (band, trim) not in self.asked:
                self.asked.append((band, trim))
            self.bilinear_fits[(band, trim)] = self.zfit(band, trim)
        return {}, {}


def _bilin(r0: float) -> dict:
    """The bilinear form of zlin(r0): Z = a + b x1 + c x2 with x = C / 1 pF."""
    return dict(coef=np.array([r0, 1j * W9 * LK, RK, 0, 0, 0, 0]), ref=(1e-12, 1e-12))


def test_search_covers_the_trim_ends_of_every_band_then_refines_the_best():
    """The search fits the trim range's ends in every band it has no fit for, then REACH_ROUNDS more
    trims of the best band (halfway towards the better neighbour: Rloss falls with the trim here and
    never reaches 0), and takes the code nearest Rloss 0 at the target Leq over every fit; the record
    names it and what was searched."""
    assert M.REACH_ROUNDS == 2
    c = _FakeCondition({(1, -10e-6): _bilin(45.0)}, lambda b, t: _bilin(45.0 if b == 1 else 40.0 - 1e5 * t))
    rec = c.search_out_of_reach(60.0)
    ends = [(b, t) for b in (1, 2) for t in (-140e-6, 80e-6)]
    assert c.asked == ends + [(2, -30e-6), (2, 25e-6)]
    assert rec["goal"] == "rloss0" and rec["best"] == pytest.approx(32.0 + RK * 0.04, abs=1e-6)
    assert rec["at"] == "band 2, trim +80 uA, C1 3 pF, C2 40 fF"
    assert rec["over"] == "searched: band 1 at 3 trims, band 2 at 4 trims over -140..+80 uA"
    assert len(rec["searched"]) == 7
    w = MS.unreached_by_figure([rec], TGTS, dict(NONE_FIGS))["idd_mA"]
    assert w["what"] == "Rloss 0 at 60 nH (" + rec["over"] + ")" and SP._record_problem(w) is None
    # a second target: the ends are there, the refinement goes on from the best trim (+25 .. +80 uA)
    c.asked.clear()
    c.search_out_of_reach(60.0)
    assert c.asked == [(2, 52.5e-6), (2, 66.25e-6)]
    # a Leq no code gives: the nearest Leq (the top of the C1 range)
    rec = c.search_out_of_reach(150.0)
    assert rec["goal"] == "leq" and rec["best"] == pytest.approx(100.0) and rec["unit"] == "nH"


def test_search_finds_rloss0_between_trims_and_says_elsewhere():
    """Rloss falling through 0 between the ends of the trim range: the secant's zero is fitted next and
    reaches it; the record then says Rloss 0 was found away from the maps' code (goal elsewhere)."""
    zf = lambda b, t: dict(coef=np.array([(10.0 - 2e5 * t) if b == 2 else 45.0, 1j * W9 * LK, 0, 0, 0, 0, 0]),  # noqa: E731
                           ref=(1e-12, 1e-12))
    c = _FakeCondition({}, zf)
    rec = c.search_out_of_reach(60.0)
    assert (2, 50e-6) in c.asked                       # 80 - (-6) x (-140 - 80) / (38 + 6) uA
    assert rec["goal"] == "elsewhere" and rec["at"].startswith("band 2, trim +50 uA") and "over" not in rec
    w = MS.unreached_by_figure([rec], TGTS, dict(NONE_FIGS))["idd_mA"]
    assert SP._record_problem(w) is None
    # beside a miss at another target it is named as found, not as out of reach
    both = MS.unreached_by_figure([rec, _r0(80.8, 12.0)], TGTS, dict(NONE_FIGS))["idd_mA"]
    assert both["what"] == "Rloss 0 at 80.8 nH" and both["also"] == [
        "Rloss 0 at 60 nH found at band 2, trim +50 uA, C1 3 pF, C2 " + rec["at"].split("C2 ")[1]]
    u = SP.Unreached("pex_rc/tt/1.8V", w["goal"], w["what"], w["target"], w["best"], w["unit"], w["at"])
    assert u.text().startswith("Rloss 0 at 60 nH found only away from the code the maps solve from, at band 2, "
                               "trim +50 uA")


@pytest.mark.parametrize("per,want", [
    ({-140e-6: 40.0, 80e-6: 30.0}, -30e-6),                   # halfway towards the better neighbour
    ({80e-6: 30.0, -140e-6: 40.0}, -30e-6),                   # the same, given the other way round
    ({-140e-6: 40.0, -30e-6: 20.0, 80e-6: 30.0}, 25e-6),      # best inside: towards the nearer-0 side
    ({-140e-6: 30.0, -30e-6: 20.0, 80e-6: 40.0}, -85e-6),
    ({-140e-6: 38.0, 80e-6: -6.0}, 50e-6),                    # a sign change: the secant's zero
    ({80e-6: -6.0, -140e-6: 38.0}, 50e-6),
    ({0.0: 5.0}, None),
])
def test_next_trim(per, want):
    got = MS.next_trim(per)
    assert (got is None) if want is None else got == pytest.approx(want)


def test_write_figures_puts_the_records_where_the_checker_reads_them(tmp_path):
    """maps.write_figures -> figures.json <view>/<corner>/<supply>/unreached; pgflow.spec reads it back
    as 'not reached' at that condition; a rerun of the condition without records removes them."""
    p = tmp_path / "figures.json"
    recs = MS.unreached_by_figure([_r0(60.0, 35.3, band=2)], TGTS, dict(NONE_FIGS))
    res = {"tt 1.8 V": dict(figures=dict(NONE_FIGS), unreached_figures=recs)}
    M.write_figures(p, res, [("tt", "1.8")], full=False, meta=dict(view="pex_rc"))
    data = json.loads(p.read_text())
    assert data["pex_rc"]["tt"]["1.8"][M.UNREACHED]["idd_mA"]["best"] == 35.3
    spec = SP.load_spec(HERE.parent / "spec" / "gyrator_core.yaml")
    rep = SP.evaluate(spec, SP.load_figures(p))
    text = rep.result("idd_mA").describe()
    assert "pex_rc at continuous codes: not reached at pex_rc/tt/1.8V [Rloss 0 at 60 nH out of reach, lowest " \
           "+35.3 ohm at band 2, trim +80 uA, C1 3 pF, C2 50 fF]" in text, text
    M.write_figures(p, {"tt 1.8 V": dict(figures=dict(NONE_FIGS, idd_mA=3.0))}, [("tt", "1.8")], full=False,
                    meta=dict(view="pex_rc"))
    data = json.loads(p.read_text())
    assert M.UNREACHED not in data["pex_rc"]["tt"]["1.8"] and data["pex_rc"]["tt"]["1.8"]["idd_mA"] == 3.0


def test_sch_par_is_a_view_of_the_maps_and_the_checker():
    assert "sch_par" in M.VIEWS and "sch_par" in SP.VIEWS
    assert SP.VIEWS.index("pex_rc") < SP.VIEWS.index("sch_par") < SP.VIEWS.index("pex_c") < SP.VIEWS.index("schematic")
    assert set(M.VIEWS) == set(SP.VIEWS)


class _FailingCondition(_FakeCondition):
    def zin_lines_bilinear(self, lines, tag):
        raise ngspice.NgspiceError("reach: the trim ends' operating points did not solve")


def test_search_goes_on_over_the_fits_there_are_when_the_ends_fail():
    """The trim ends' run failing leaves the search to the fits already made (the record names them);
    with no fit at all there is no record (the figure stays 'not measured')."""
    c = _FailingCondition({(1, -10e-6): _bilin(45.0)}, None)
    rec = c.search_out_of_reach(60.0)
    assert rec["best"] == pytest.approx(45.0 + RK * 0.04, abs=1e-6) and rec["searched"] == [dict(band=1, trim=-10e-6)]
    assert c.stats["reach_errors"] == ["reach: the trim ends' operating points did not solve"]
    assert _FailingCondition({}, None).search_out_of_reach(60.0) is None


# ---------------------------------------------------------------------------------------------------
# on ngspice: a planted series resistance at M2's source (an edited copy of the schematic netlist) takes
# Rloss 0 out of reach; the warm maps record each target's best figure and code, and the list prints it
# ---------------------------------------------------------------------------------------------------
PLANT_R_OHM = 60.0      # 20 ohm there is still within the trim's reach at tt 1.8 V (every target reached)


def plant_source_resistance(src: Path, dst: Path, ohm: float) -> Path:
    """A copy of the schematic netlist with `ohm` in series with M2's source (its body follows the
    source, as on the schematic)."""
    text = src.read_text()
    head = "XM2 v2 vb2 v1 v1 "
    assert text.count(head) == 1, "M2's instance line is not where the plant expects it"
    dst.write_text(text.replace(head, f"RPLANT v1s v1 {ohm:g}\nXM2 v2 vb2 v1s v1s "))
    return dst


def run_planted(build_cell: Path, ohm: float, tag: str) -> tuple[subprocess.CompletedProcess, dict, Path]:
    root = build_cell / tag
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    net = plant_source_resistance(build_cell / "gyrator_core.sch.spice", root / "planted.spice", ohm)
    args = [sys.executable, str(HERE.parent / "sim" / "gyrator_core" / "maps.py"), "--only", "tt/1.8",
            "--view", "pex_rc", "--netlist", str(net), "--warm", str(build_cell / "maps.json"),
            "--run-root", str(root / "run"), "--figures", str(root / "figures.json"), "--out", str(root / "maps.json")]
    p = subprocess.run(args, cwd=HERE.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figs = json.loads((root / "figures.json").read_text()) if (root / "figures.json").is_file() else {}
    return p, figs, root


def test_planted_source_resistance_prints_not_reached(flow):
    p, figs, root = run_planted(coreflow.FIGURES.parent, PLANT_R_OHM, "planted_m2_source_r")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    cond = figs["pex_rc"]["tt"]["1.8"]
    recs = cond[M.UNREACHED]
    assert set(recs) == set(MS.FIGURE_TARGETS), recs         # no figure made: each carries its record
    for key, rec in recs.items():
        assert SP._record_problem(rec) is None, (key, rec)
        assert rec["goal"] == "rloss0" and rec["best"] > 0, (key, rec)      # series R adds loss
        assert rec["at"].startswith("band "), rec
        assert key not in cond
    assert recs["leq_min_nH"]["what"].startswith("Rloss 0 at 39.6 nH (searched: band 1 at ")
    assert recs["leq_max_nH"]["what"].startswith("Rloss 0 at 80.8 nH (searched: band 1 at ")
    spec = SP.load_spec(HERE.parent / "spec" / "gyrator_core.yaml")
    text = SP.evaluate(spec, figs).result("leq_min_nH").describe()
    assert "; pex_rc at continuous codes: not reached at pex_rc/tt/1.8V [Rloss 0 at 39.6 nH (searched: band 1 at " \
        in text, text
    assert " uA) out of reach, lowest +" in text, text
    # the records removed (the input garbled): the same figures read 'not measured', never met
    del cond[M.UNREACHED]
    text = SP.evaluate(spec, figs).result("leq_min_nH").describe()
    assert "; pex_rc at continuous codes: not measured" in text, text


def test_a_reached_view_carries_no_record(flow):
    """The warm method on the schematic (the flow's warm_check: every target reached with its span)
    writes no record."""
    figs = json.loads((coreflow.WARM_CHECK / "figures.json").read_text())
    assert M.UNREACHED not in figs["pex_c"]["tt"]["1.8"]
    assert "leq_min_nH" in figs["pex_c"]["tt"]["1.8"]
