"""The second stability method on a wrapped view (maps.twin_verdicts, mc.twin_record): the pole fit of
the voltage-driven bench's Zin, stopped at stability.TWIN_AAA_TOL (its data carry solver noise between
1e-10 and 1e-9 of their scale; the current-driven fit keeps AAA_TOL).

Known answers: the stand-in tanks of tests/cases/stab_tank.py (a mode at Re p / |p| = zeta behind an
RC-ladder background; exact poles from the stand-in's nodal matrices), their Zin computed here from the
same nodal matrices on the pole fit's sweep, with 1e-9 relative noise (fixed seeds): a mode just inside
and just outside the right half-plane (zeta -+0.003 at 17 MHz, the core's floating-capacitor mode),
port open and into 50 ohm, and a slow mode outside (+0.01 at 300 kHz).  Garbled data give no verdict.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core", REPO / "tests" / "cases"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import maps as MP  # noqa: E402
import mc  # noqa: E402
import stab_tank as T  # noqa: E402
import stability as S  # noqa: E402

NOISE = 1e-9          # relative, complex Gaussian: the twin's data on the sch_par maps
SEEDS = (0, 1, 2, 3)
CASES = {             # name: (kind, zeta, mode frequency)
    "50_inside": ("50", -0.003, T.F_MODE), "50_outside": ("50", +0.003, T.F_MODE),
    "open_inside": ("open", -0.003, T.F_MODE), "open_outside": ("open", +0.003, T.F_MODE),
    "open_slow_outside": ("open", +0.01, 0.3e6), "50_slow_outside": ("50", +0.01, 0.3e6),
}


def sweep() -> np.ndarray:
    return np.logspace(math.log10(S.AC["FSTART"]), math.log10(S.AC["FSTOP"]), 6 * S.AC["NPD"] + 1)


def zin(el: list, f: np.ndarray) -> np.ndarray:
    """Zin at node `in` of the element list (nodal analysis with inductor currents, as stab_tank.poles)."""
    nodes = sorted({n for _, a, b, _ in el for n in (a, b)} - {"vss"})
    ind = [e for e in el if e[0] == "L"]
    n = len(nodes) + len(ind)
    ix = {nd: i for i, nd in enumerate(nodes)}
    G, C = np.zeros((n, n)), np.zeros((n, n))

    def stamp(M, a, b, y):
        for p, q, sgn in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p in ix and q in ix:
                M[ix[p], ix[q]] += sgn * y
    k = len(nodes)
    for t, a, b, v in el:
        if t == "R":
            stamp(G, a, b, 1 / v)
        elif t == "C":
            stamp(C, a, b, v)
        else:
            for nd, sgn in ((a, 1), (b, -1)):
                if nd in ix:
                    G[ix[nd], k] += sgn
                    G[k, ix[nd]] += sgn
            C[k, k] = -v
            k += 1
    e = np.zeros(n)
    e[ix["in"]] = 1.0
    return np.array([np.linalg.solve(G + 2j * math.pi * x * C, e)[ix["in"]] for x in f])


def known(kind: str, zeta: float, fm: float) -> tuple[list, dict]:
    el = T.elements(kind, T.r_for(kind, zeta, fm), fm)
    want = {}
    for term, load in (("open", None), ("50ohm", T.RLOAD)):
        p = T.poles(el, load)
        p = p[np.abs(p) > 2 * math.pi * 3e4]
        want[term] = bool(max(p.real / np.abs(p)) <= S.RHP_MARGIN)
    return el, want


@pytest.mark.parametrize("name", list(CASES))
def test_twin_reads_the_known_answers_through_its_noise(name):
    """mc.twin_record and maps.twin_verdicts on the noisy known-answer Zin: every termination's verdict
    is the exact poles' (stable iff no pole beyond RHP_MARGIN), at every seed."""
    el, want = known(*CASES[name])
    f = sweep()
    z0 = zin(el, f)
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        z = z0 * (1 + NOISE * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)))
        k = mc.twin_record(f, z, 3.4, 3.4)
        assert {t: k[t]["stable"] for t in mc.TERMS} == want, (name, seed, k)
        tw = MP.twin_verdicts(f, z)
        assert (tw["kick_open"], tw["kick_50"]) == (want["open"], want["50ohm"]), (name, seed, tw)


def test_twin_tolerance_is_the_twins_only():
    """The current-driven fit keeps AAA_TOL; the twin's is looser, and both stay far below the
    residual at which a fit is refused (1e-4)."""
    import inspect
    assert inspect.signature(S.fit_verdict).parameters["tol"].default == S.AAA_TOL
    assert inspect.signature(mc.stability_of).parameters["tol"].default == S.AAA_TOL
    assert S.AAA_TOL < S.TWIN_AAA_TOL <= 1e-8


def test_twin_on_garbled_data_gives_no_verdict():
    """Random data (no rational function fits them): no verdict at either termination, never stable."""
    f = sweep()
    rng = np.random.default_rng(5)
    z = rng.normal(size=f.size) * 1e3 + 1j * rng.normal(size=f.size)
    k = mc.twin_record(f, z, 3.4, 3.4)
    assert all(k[t]["stable"] is None and "error" in k[t] for t in mc.TERMS)
    tw = MP.twin_verdicts(f, z)
    assert tw["kick_open"] is None and tw["kick_50"] is None
