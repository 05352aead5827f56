"""Eq. 5's K fit (sim/gyrator_core/fit_k.py).

Known answer: Rloss(C2) generated from eq. 5 (gm4 read as gm7) with a known K, for three C1 and a
C2 sweep, gives K back within fit_k.KFIT_REL_TOL (1 %) per C1 and overall, by both fits (K with the
first term from gm; K_slope with R0 free, which returns R0 = the first term).  The tolerance gate
itself: data made with K x (1 + 1.05 %) fails it, K x (1 + 0.95 %) passes (and the same below).
A swapped sign of the C2 term and a factor of 2 are caught.  The flow's k_fit.json (written by
`make kfit` / the flow test) must hold a K per C1 and overall and its voltage-drive check.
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

import fit_k as K  # noqa: E402

GM = {"M2": 7.2e-3, "M3": 3.6e-3, "M5": 9.5e-3, "M7": 30e-3}     # study-B-like values (S)
C1S = (1.5e-12, 2.25e-12, 3.2e-12)
K_TRUE = 0.35


def rows_for(k: float, c1s=C1S, n: int = 9) -> list[dict]:
    out = []
    for c1 in c1s:
        for c2 in np.linspace(0.12, 0.3, n) * c1:
            out.append(dict(c1=c1, c2=float(c2), rloss_ohm=float(K.eq5_rloss(c1, c2, GM, k))))
    return out


def test_eq5_terms_known_values():
    """A and T by hand for one point (a swapped sign or a factor 2 in the code would show)."""
    c1, c2 = 2e-12, 0.5e-12
    den = 2 * 7.2e-3 * 3.6e-3 * 30e-3
    a, t = K.eq5_terms(c1, c2, GM)
    assert a == pytest.approx((7.2e-3 ** 2 + 7.2e-3 * 3.6e-3) / den, rel=1e-12)
    assert float(t) == pytest.approx(4.0 * 9.5e-3 * (3.6e-3 - 7.2e-3) / den, rel=1e-12)
    assert float(t) < 0          # gm3 < gm2: the C2 term lowers Rloss as C2 shrinks (paper, Fig. 5)


@pytest.mark.parametrize("c1", C1S)
def test_recovers_k_per_c1(c1):
    f = K.fit(rows_for(K_TRUE, (c1,)), GM)
    assert K.k_within(f["K"], K_TRUE)
    assert K.k_within(f["K_slope"], K_TRUE)
    a, _ = K.eq5_terms(c1, 1e-12, GM)
    assert f["R0_ohm"] == pytest.approx(a, rel=1e-9)
    assert f["rms_ohm"] < 1e-9


def test_recovers_k_overall():
    f = K.fit(rows_for(K_TRUE), GM)
    assert K.k_within(f["K"], K_TRUE) and f["n"] == 3 * 9


@pytest.mark.parametrize("factor,ok", [(1 + 1.05 * K.KFIT_REL_TOL, False), (1 + 0.95 * K.KFIT_REL_TOL, True),
                                       (1 - 1.05 * K.KFIT_REL_TOL, False), (1 - 0.95 * K.KFIT_REL_TOL, True)])
def test_tolerance_gate(factor, ok):
    """Data made with K x factor, checked against K: just past the 1 % gate fails, just inside passes."""
    f = K.fit(rows_for(K_TRUE * factor), GM)
    assert K.k_within(f["K"], K_TRUE) is ok
    assert K.k_within(f["K_slope"], K_TRUE) is ok


@pytest.mark.parametrize("k_wrong", [-K_TRUE, 2 * K_TRUE, K_TRUE / 2])
def test_sign_and_factor_two_caught(k_wrong):
    f = K.fit(rows_for(k_wrong), GM)
    assert not K.k_within(f["K"], K_TRUE)
    assert f["K"] == pytest.approx(k_wrong, rel=1e-9)


def test_fit_fails_closed():
    with pytest.raises(K.KFitError):
        K.fit(rows_for(K_TRUE, (C1S[0],), n=1), GM)
    flat = [dict(c1=1e-12, c2=0.3e-12, rloss_ohm=1.0)] * 3          # T does not vary
    with pytest.raises(K.KFitError):
        K.fit(flat, GM)


def test_flow_k_fit_json(flow):
    """The flow's k_fit.json (make kfit): K per C1 of the maps' targets and overall, finite, every
    fitted C1 with >= MIN_POINTS in the span, the voltage-drive check passed."""
    p = K.K_JSON
    assert p.is_file(), f"{p} missing: run `make kfit` (or the flow test) first"
    d = json.loads(p.read_text())
    assert d["corner"] == K.CORNER and d["supply"] == K.SUPPLY
    assert d["per_c1"], "no C1 fitted"
    for e in d["per_c1"]:
        assert "error" not in e, e.get("error")
        assert e["n"] >= K.MIN_POINTS and math.isfinite(e["K"]) and math.isfinite(e["K_slope"])
    assert d["overall"] and math.isfinite(d["overall"]["K"])
    assert d["vdrive_check"]["ok"] and len(d["vdrive_check"]["points"]) >= K.N_VDRIVE
    assert d["gm_check"]["ok"], d["gm_check"]
    for g in ("M2", "M3", "M5", "M7"):
        assert d["gm_S"][g] > 0


@pytest.mark.parametrize("scale,ok", [(K.GM_SLOPE_FACTOR * 1.01, False), (K.GM_SLOPE_FACTOR * 0.99, True),
                                      (1 / (K.GM_SLOPE_FACTOR * 1.01), False), (1 / (K.GM_SLOPE_FACTOR * 0.99), True)])
def test_gm_slope_check_gate(scale, ok):
    """Simulated Leq(C1) = intercept + eq. 4's slope x scale: just past the factor fails, inside passes
    (a gm read off by 2, e.g. the wrong device, fails)."""
    slope = (GM["M2"] + GM["M3"] + 2 * GM["M5"]) / (2 * GM["M2"] * GM["M3"] * GM["M7"]) * 1e9 * 1e-12
    c1 = [1.5e-12, 2.25e-12, 3.2e-12]
    leq = [20.0 + slope * scale * c * 1e12 for c in c1]
    assert K.gm_slope_check(c1, leq, GM)["ok"] is ok
    gm2 = dict(GM, M7=GM["M7"] * 2)
    assert not K.gm_slope_check(c1, [20.0 + slope * c * 1e12 for c in c1], gm2)["ok"]


def test_leq_at_r0_interpolates():
    assert K.leq_at_r0([1, 2, 3], [-2.0, 2.0, 6.0], [50.0, 60.0, 70.0]) == pytest.approx(55.0)
    assert K.leq_at_r0([1, 2], [1.0, 2.0], [50.0, 60.0]) is None
