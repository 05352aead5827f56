"""The pole fit on noisy data: a fit that does not reach its tolerance gives no verdict.

stability.fit_verdict stops AAA at its tolerance or at AAA_MMAX support points.  Study E
(analysis/redesign/e/STABILITY.md) fed stable known-answer data with 1e-8..1e-5 relative noise through
the fit: 35-100 % of the fits reported a right-half-plane pole, 239 of the 240 wrong verdicts from fits
that had stopped at the cap.  So a fit short of its tolerance is refused (StabilityError: the callers
record no verdict, i.e. undecided / not stable).

Known answers: the stand-in tanks of tests/cases/stab_tank.py (tests/test_stability_twin.py builds their
Zin on the pole fit's sweep): a mode just inside / just outside the right half-plane, port open and into
50 ohm.  Noise levels: the twin's 1e-9 (the exact verdict at every seed), and 1e-7 / 1e-6 / 1e-5 (the
KLU noise study E measured with the wells' junctions): an unstable tank is never passed (unstable or no
verdict).  What the cap rule does not catch: on the stable tanks at 1e-7..1e-5 some fits reach their
tolerance by interpolating the few large-|F| samples and then report a spurious right-half-plane pole
(a false fail: in this file's first run, in 7 of the 24 (case, level, tolerance) sets some seed's fit
of a stable termination did so, 6 of them at tol 1e-9, 1 at 1e-10); the flow's data stay at or below 1e-9 (Sparse for the twin, 15 digits).  The cap itself:
the same clean tank with the cap just below / at the support points its fit needs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core", REPO / "tests" / "cases", REPO / "tests"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import stability as S  # noqa: E402
from test_stability_twin import CASES, known, sweep, zin  # noqa: E402

SEEDS = (0, 1, 2)
TERM_OF = {"open": "open", "50": "50ohm"}


def _noisy(z0: np.ndarray, level: float, seed: int) -> np.ndarray:
    rng = np.random.default_rng(seed)
    return z0 * (1 + level * (rng.standard_normal(z0.size) + 1j * rng.standard_normal(z0.size)) / np.sqrt(2))


def _verdicts(f, z, tol):
    """{termination: True / False / None (no verdict)} of fit_verdict on Z and 1/(Z + 50)."""
    out = {}
    for term, h in (("open", z), ("50", 1.0 / (z + S.RLOAD_OHM))):
        try:
            with np.errstate(divide="ignore", invalid="ignore"):
                out[term] = S.fit_verdict(f, h, tol=tol).stable
        except S.StabilityError:
            out[term] = None
    return out


@pytest.mark.parametrize("tol", [S.AAA_TOL, S.TWIN_AAA_TOL])
@pytest.mark.parametrize("level", [1e-7, 1e-6, 1e-5])
@pytest.mark.parametrize("name", ["50_outside", "open_outside", "50_inside", "open_inside"])
def test_noisy_data_never_pass_an_unstable_port(name, level, tol):
    """Never a false pass: where the exact poles say unstable, the fit says unstable or gives no verdict.
    (Where they say stable, noise far above the tolerance can still make a fit that reached its tolerance
    report a right-half-plane pole -- a false fail, which fails closed; measured here on the stable
    cases and left to the finer method and the second bench, see the module text.)"""
    el, want = known(*CASES[name])
    f = sweep()
    z0 = zin(el, f)
    for seed in SEEDS:
        got = _verdicts(f, _noisy(z0, level, seed), tol)
        for term, v in got.items():
            if not want[TERM_OF[term]]:
                assert v is not True, (name, level, tol, seed, term)


def test_twin_noise_keeps_its_verdicts():
    """The twin's own noise (1e-9) at its tolerance: the exact verdict at every seed (no refusal)."""
    f = sweep()
    for name in ("50_inside", "50_outside", "open_inside", "open_outside"):
        el, want = known(*CASES[name])
        z0 = zin(el, f)
        for seed in SEEDS:
            got = _verdicts(f, _noisy(z0, 1e-9, seed), S.TWIN_AAA_TOL)
            assert got == {"open": want["open"], "50": want["50ohm"]}, (name, seed, got)


def _support_points(f, h, tol):
    zz, _, _ = S.aaa(2j * np.pi * f / (2 * np.pi * 1e9), h, tol=tol, mmax=10_000)
    return len(zz)


@pytest.mark.parametrize("term", ["open", "50"])
def test_the_cap_just_below_and_at_what_the_fit_needs(monkeypatch, term):
    """A clean tank whose fit needs k support points: cap k - 1 -> no verdict naming the cap, cap k -> the
    exact verdict."""
    el, want = known(*CASES["50_outside" if term == "50" else "open_outside"])
    f = sweep()
    z = zin(el, f)
    h = z if term == "open" else 1.0 / (z + S.RLOAD_OHM)
    k = _support_points(f, h, S.AAA_TOL)
    assert 3 < k < S.AAA_MMAX
    monkeypatch.setattr(S, "AAA_MMAX", k - 1)
    with pytest.raises(S.StabilityError, match=r"support points \(cap"):
        S.fit_verdict(f, h)
    monkeypatch.setattr(S, "AAA_MMAX", k)
    assert S.fit_verdict(f, h).stable == want[TERM_OF[term]]
