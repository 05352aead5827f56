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
    0.99 x passes).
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
