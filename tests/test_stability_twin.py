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
    """Zin at node `in` of the element list (stab_tank.mna: nodal analysis with inductor currents)."""
    G, C, ix, n = T.mna(el)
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
    """The current-driven fit keeps AAA_TOL; the twin's is looser (a fit that does not reach its own
    tolerance is refused: tests/test_stability_noise.py)."""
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


@pytest.mark.parametrize("twin", [True, False])
def test_maps_twin_bench_runs_on_the_twin_solver(flow, monkeypatch, twin):
    """maps' voltage-driven bench on the flow's sch_par view: as the second stability method (twin)
    its deck carries maps.TWIN_SOLVER in place of the header's KLU line; as the Leq / Rloss / SRF twin
    of a schematic-style run it keeps the header's solver."""
    import dut as D
    from pgflow import coreflow
    p = flow.get("parasitics")
    assert p is not None and p.returncode == 0, "the flow's sch_par view was not written"
    spec = D.load_spec()
    codes, _ = MP.codes_of(D.load(coreflow.SCH_PAR))
    cond = MP.Condition("tt", "1.8", spec=spec, netlist=coreflow.SCH_PAR, codes=codes,
                        root=coreflow.BUILD / "test_stability_twin" / "deck")
    cond.prepared, cond.op = True, dict(nodes={}, idd_mA=3.4, code=(None, None))
    seen = []

    class Stop(Exception):
        pass

    def fake_run(deck, run_dir, name, **kw):
        seen.append(deck)
        raise Stop
    monkeypatch.setattr(MP.ngspice, "run", fake_run)
    q = dict(band=2, trim=0.0, c1=3e-12)
    inv = {60.0: dict(c2_lo=4e-13, c2_m=4e-13, c2_0=4e-13, c2_p=4e-13, c2_hi=4e-13, c2_at_r_min=4e-13,
                      c2_at_r_max=4e-13)}
    with pytest.raises(Stop):
        cond.step_vdrive({60.0: q}, inv, [(60.0, "0", 2, 0.0, 3e-12, 4e-13)], twin=twin)
    lines = seen[0].split("\n")
    assert (MP.TWIN_SOLVER in lines) is twin and (D.SOLVER_OPTION in lines) is (not twin)
