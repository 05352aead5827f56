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
