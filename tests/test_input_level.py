"""Input-level bench (sim/gyrator_core/input_level.py), stretch row p5pct_dBm.

Known answers and gates (each with a case just past its limit and one just inside):
  * the generator: available power P into 50 ohm <-> open-circuit peak voltage (0 dBm: 0.632 V);
  * the 5 % point: a synthetic Leq(P) whose shift reaches 5 % exactly at a known P returns that P
    (linear interpolation in dB); a sweep whose largest shift is 4.99 % has no crossing (the figure
    is the top of the sweep, marked above_sweep), 5.01 % has one; an unsettled lowest level is a
    missing figure (said so), an unsettled level before the crossing stops the scan;
  * the per-level Fourier: a synthetic V, I of a known inductance gives it back, and a level whose
    amplitude still moves in its window reads unsettled;
  * the AC check: the lowest level's Leq within benches.LEQ_REL_TOL of the AC Leq (1.01 x fails,
    0.99 x passes);
  * where the sweep stops: the probe's power-law extrapolation returns a known 5 % point; the main
    sweep keeps the levels up to STOP_AFTER_DB above the prediction (0.99 x in, 1.01 x out); on a
    measured Leq(P) the truncated sweep gives the full sweep's figure exactly; a truncated sweep
    without a crossing runs the full sweep (the fallback).
The flow's input_level.json: every binding condition has a figure with a passing AC check or is
reported missing with its reason; figures.json holds the same figure.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import benches as B  # noqa: E402
import input_level as IL  # noqa: E402

F0 = 1e8


def test_generator_amplitude_known_answer():
    assert IL.vpk_of_dbm(0.0) == pytest.approx(math.sqrt(8 * 50 * 1e-3), rel=1e-12)
    # into a matched 50 ohm load the generator delivers its available power: (Vpk/2)^2 / (2 R)
    v = IL.vpk_of_dbm(-10.0)
    assert (v / 2) ** 2 / (2 * 50) == pytest.approx(1e-4, rel=1e-12)


def _sweep(shift_at_top: float, n=10):
    p = [-40.0 + 2 * k for k in range(n)]
    leq = [60.0 * (1 + shift_at_top * k / (n - 1)) for k in range(n)]
    return p, leq


def test_p5_interpolates_to_the_known_point():
    """|Leq/Leq0 - 1| = 0.01 per dB above -40 dBm: 5 % at -35 dBm exactly."""
    p = [-40.0 + 2 * k for k in range(8)]
    leq = [60.0 * (1 - 0.01 * (x + 40)) for x in p]
    r = IL.p_at_shift(p, leq, [True] * len(p))
    assert r["p5pct_dBm"] == pytest.approx(-35.0, abs=1e-9) and not r["above_sweep"] and r["missing"] is None


@pytest.mark.parametrize("top,crosses", [(0.0499, False), (0.0501, True)])
def test_p5_threshold(top, crosses):
    p, leq = _sweep(top)
    r = IL.p_at_shift(p, leq, [True] * len(p))
    assert r["above_sweep"] is (not crosses)
    if crosses:
        assert p[-2] < r["p5pct_dBm"] <= p[-1]
    else:
        assert r["p5pct_dBm"] == p[-1]


def test_p5_unsettled_levels():
    p, leq = _sweep(0.2)
    r = IL.p_at_shift(p, leq, [False] + [True] * (len(p) - 1))
    assert r["p5pct_dBm"] is None and "does not settle" in r["missing"]
    r = IL.p_at_shift(p, leq, [True, True, False] + [True] * (len(p) - 3))
    assert r["p5pct_dBm"] is None and "-36" in r["missing"]
    with pytest.raises(IL.InputLevelError):
        IL.p_at_shift(p, leq[:-1], [True] * len(p))


def _level_data(l_h, grow=0.0, k_levels=1):
    """i = I sin(w t), v = L di/dt over k_levels levels; `grow` ramps L inside the last window
    (a port still drifting: its two half-windows give different Z)."""
    T = 1 / F0
    n = k_levels * IL.NPER_LEVEL * IL.PPP + 1
    t = np.linspace(0, k_levels * IL.NPER_LEVEL * T, n)
    w0 = (k_levels * IL.NPER_LEVEL - IL.NMEAS) * T
    lt = l_h * (1 + grow * np.clip((t - w0) / (IL.NMEAS * T), 0, 1))
    w = 2 * np.pi * F0
    i = 1e-3 * np.sin(w * t)
    v = lt * 1e-3 * w * np.cos(w * t) + 2.0 * i           # 2 ohm series loss
    return t, v, i


def test_level_fourier_known_inductance():
    t, v, i = _level_data(60e-9)
    z = IL.level_z(t, v, i, F0, 0)
    assert z["leq_nH"] == pytest.approx(60.0, rel=1e-4)
    assert z["rloss_ohm"] == pytest.approx(2.0, abs=0.02)
    assert z["settled"]


def test_level_unsettled_when_the_window_moves():
    t, v, i = _level_data(60e-9, grow=0.02)     # 1 % between the half-windows: > SETTLE_TOL
    assert not IL.level_z(t, v, i, F0, 0)["settled"]


@pytest.mark.parametrize("frac,ok", [(1.01, False), (0.99, True)])
def test_ac_check_gate(frac, ok):
    assert IL.ac_agrees(60.0, 60.0 * (1 + frac * B.LEQ_REL_TOL))[0] is ok
    assert IL.ac_agrees(60.0, 60.0 * (1 - frac * B.LEQ_REL_TOL))[0] is ok


def test_flow_input_level_json(flow):
    assert IL.JSON_OUT.is_file(), f"{IL.JSON_OUT} missing: run sim/gyrator_core/input_level.py (or the flow) first"
    d = json.loads(IL.JSON_OUT.read_text())
    spec = B.load_yaml(B.SPEC_YAML)
    want = {f"{c} {s} V" for c, s in IL.conditions(spec)}
    assert set(d["conditions"]) == want
    figs = json.loads((IL.OUT / "figures.json").read_text())
    for key, r in d["conditions"].items():
        if r.get("p5pct_dBm") is None:
            assert r.get("missing"), f"{key}: neither a figure nor a reason"
            continue
        assert r["ac_check"]["agree"], (key, r["ac_check"])
        assert figs["schematic"][r["corner"]][r["supply"]][IL.ROW_ID] == pytest.approx(r["p5pct_dBm"], rel=1e-3)


# ------------------------------------------------------------------------------ where the sweep stops
def _power_law(p, p5):
    """|Leq / Leq0 - 1| = 0.05 * 10^((P - p5) / 10) above the reference (a pure power law)."""
    return [60.0] + [60.0 * (1 + 0.05 * 10 ** ((x - p5) / 10)) for x in p[1:]]


def test_predict_p5_known_answer():
    """A pure power-law shift is extrapolated to its 5 % point (to the reference's own share)."""
    p = list(IL.PROBE_LEVELS)
    got = IL.predict_p5(p, _power_law(p, -30.0), [True] * len(p))
    assert got == pytest.approx(-30.0, abs=1e-9)


def test_predict_p5_no_prediction():
    p = list(IL.PROBE_LEVELS)
    leq = _power_law(p, -30.0)
    assert IL.predict_p5(p, leq, [True, False, True]) is None          # a probe level unsettled
    assert IL.predict_p5(p, [60.0, 60.1, 60.1], [True] * 3) is None       # the shift does not grow
    assert IL.predict_p5(p, [60.0, 61.0, 64.0], [True] * 3) == p[-1]      # already crossed: that level


@pytest.mark.parametrize("frac,included", [(0.99, True), (1.01, False)])
def test_sweep_top_limit(frac, included):
    """The main sweep keeps the grid levels up to STOP_AFTER_DB above the prediction, not beyond."""
    lv = IL.levels_dbm()
    top = -30.0
    pred = top - frac * IL.STOP_AFTER_DB
    got = IL.sweep_top(pred, lv)
    assert got == lv[:len(got)]
    assert (top in got) is included
    assert IL.sweep_top(None, lv) == lv


# measured (core C, tt 1.8 V, build/gyrator_core/input_level.json of 07:24): Leq per level from -50 dBm
# in 2 dB steps, the levels above -26 dBm unsettled (the port's large-signal state)
TT18_LEQ = [60.050, 60.067, 60.094, 60.137, 60.206, 60.316, 60.489, 60.765, 61.213, 61.944, 63.159, 65.221,
            68.757, -248.910, -73.589]


def test_truncated_sweep_gives_the_full_sweeps_figure():
    """On a measured Leq(P): the probe's prediction is within STOP_AFTER_DB - P_STEP_DB of the
    crossing (here 0.7 dB below it), and the truncated sweep gives the full sweep's 5 % point exactly."""
    lv = IL.levels_dbm()[:len(TT18_LEQ)]
    settled = [x > 0 for x in TT18_LEQ]
    full = IL.p_at_shift(lv, TT18_LEQ, settled)
    assert full["p5pct_dBm"] == pytest.approx(-30.18, abs=0.01)
    k = [lv.index(x) for x in IL.PROBE_LEVELS]
    pred = IL.predict_p5(list(IL.PROBE_LEVELS), [TT18_LEQ[i] for i in k], [True] * len(k))
    assert abs(pred - full["p5pct_dBm"]) < IL.STOP_AFTER_DB - IL.P_STEP_DB
    cut = IL.sweep_top(pred, lv)
    assert len(cut) < len(lv)
    got = IL.p_at_shift(cut, TT18_LEQ[:len(cut)], settled[:len(cut)])
    assert got["p5pct_dBm"] == full["p5pct_dBm"] and not got["above_sweep"]


def test_fallback_runs_the_full_sweep(monkeypatch, tmp_path):
    """A truncated sweep that neither crosses nor meets an unsettled level is run again over the
    whole grid (fail closed: the figure is the full sweep's); the probe's prediction is recorded."""
    lv = IL.levels_dbm()
    runs = []

    def fake_run_many(jobs, workers=None, keep_going=False, **kw):
        runs.append([j[1].parent.name for j in jobs])
        return [object() for _ in jobs]

    def fake_evaluate(res, f0, levels):
        # a power law over the probe (the prediction: ~-23 dBm), flat above it, a jump at 0 dBm
        leq = [60.0 * (1 + (1e-4 * 10 ** ((min(p, -38.0) + 50) / 10) if p < 0 else 0.2)) for p in levels]
        sh = IL.p_at_shift(levels, leq, [True] * len(levels))
        rows = [dict(p_dBm=p, leq_nH=x, settled=True, rloss_ohm=0.0, v_pk=0.1, hd2=0.0, hd3=0.0, settle_dev=0.0)
                for p, x in zip(levels, leq)]
        return dict(levels=rows, leq_ac_nH=leq[0], rloss_ac_ohm=0.0, leq_small_tran_nH=leq[0],
                    ac_check=dict(agree=True, rel_dev=0.0, lim=B.LEQ_REL_TOL), **sh)

    monkeypatch.setattr(IL.ngspice, "run_many", fake_run_many)
    monkeypatch.setattr(IL, "evaluate", fake_evaluate)
    monkeypatch.setattr(IL, "render_deck", lambda *a, **k: "* deck\n")
    monkeypatch.setattr(IL.mc, "merge_figures", lambda *a, **k: None)
    rc = IL.main(["--only", "tt/1.8", "--out", str(tmp_path)])
    assert rc == 0 and [r[0] for r in runs] == ["probe", "main", "fallback"]
    d = json.loads((tmp_path / "input_level_dev.json").read_text())
    r = d["conditions"]["tt 1.8 V"]
    assert r["sweep"]["stage"] == "fallback" and r["sweep"]["levels_run"] == len(lv)
    assert -2.0 < r["p5pct_dBm"] <= 0.0 and r["probe"]["p5pct_predicted_dBm"] < -20.0
    assert "no crossing up to" in r["sweep"]["fallback_reason"]
