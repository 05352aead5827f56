"""The Monte Carlo's stability verdicts on known answers (sim/gyrator_core/mc.py, stability.py).

Where the pole fit and the kick part, a seed is undecided -- never a pass -- until the finer method
(a dense AC sweep around the suspect poles, fitted with the wide sweep: stability.fine_verdict)
settles it.  Here the MC's own path (its seeds deck and pole fit, the maps' kick bench, the finer
method's deck; one "seed" each) runs on known-answer stand-ins (tests/cases/stab_tank.py: a mode at
Re p / |p| = zeta behind an RC-ladder background, exact poles from the stand-in's nodal matrices):
  * into 50 ohm at 17 MHz (the core's floating-capacitor mode), zeta -0.003 (just inside): the fit
    reads stable, the 400 ns kick "not decaying" (a response kept at exp(-0.04) per third) -> the
    seed is undecided, and the dense fit settles it STABLE (pass);
  * the same at zeta +0.003 (just outside, 30 x the fit's RHP_MARGIN): both read unstable (fail,
    no finer method needed);
  * the open port at 300 kHz, zeta +0.01: the fit reads unstable, the kick sees nothing grow in
    its 400 ns (0.3 % of a period per third) -> undecided, and the dense fit settles it UNSTABLE
    (fail) -- the other order;
  * the open port at 17 MHz, zeta -0.003: fit stable, kick not decaying -> settled STABLE.
Pure functions: the union of the sweeps, the suspects and their windows, the kick's ringing
frequency, and the limits of each (a case on each side).
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core", REPO / "tests" / "cases"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import benches as B  # noqa: E402
import mc  # noqa: E402
import stab_tank as T  # noqa: E402
import stability as S  # noqa: E402
from pgflow import paths  # noqa: E402

TB = paths.BUILD / "tests" / "test_stability_fine"
# name: (kind, zeta, f Hz, {term: (fit, kick, settled)}, status)
CASES = {
    "50_inside": ("50", -0.003, T.F_MODE, {"50ohm": (True, False, True), "open": (True, True, True)}, "pass"),
    "50_outside": ("50", +0.003, T.F_MODE, {"50ohm": (False, False, False), "open": (True, True, True)}, "fail"),
    "open_slow_outside": ("open", +0.01, 0.3e6, {"open": (False, True, False), "50ohm": (True, True, True)}, "fail"),
    "open_inside": ("open", -0.003, T.F_MODE, {"open": (True, False, True), "50ohm": (True, True, True)}, "pass"),
}


def one(name: str) -> tuple[dict, dict]:
    kind, zeta, f, _, _ = CASES[name]
    root = TB / name
    tk = T.netlist(root / "dut.spice", kind, zeta, f)
    spec = mc.load_spec()
    crit = mc.criterion(spec)
    corner, supply = mc.condition(spec)
    nom = dict(trim=0.0, band=1, c1=1e-12, c2=1e-12)     # the stand-ins ignore the code
    op = mc.op_seed(corner, supply, nom, netlist=tk["path"], root=root / "op")
    kw = dict(corner=corner, supply=supply, nom=nom, f0=B.f0_hz(spec), netlist=tk["path"], op=op, root=root,
              workers=1)
    (rec,) = mc.run_seeds([1], crit=crit, tag="seeds", **kw)
    rec["solved"] = True          # a stand-in's Leq is not the core's: its port is what is asked
    mc.run_kicks([rec], tag="kick", **kw)
    mc.run_fine([rec], tag="fine", **kw)
    return tk, rec


@pytest.fixture(scope="module")
def tanks(spice_kit):
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {n: ex.submit(one, n) for n in CASES}
        return {n: f.result() for n, f in futs.items()}


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer_settled(tanks, name):
    kind, zeta, f, want, status = CASES[name]
    tk, rec = tanks[name]
    for term, (fit, kick, settled) in want.items():
        assert (tk["rightmost"][term] <= S.RHP_MARGIN) is settled, (term, tk["rightmost"])   # the known answer
        v = rec["verdict"][term]
        assert (v["fit"], v["kick"], v["settled"]) == (fit, kick, settled), (term, v, rec.get("kick"))
        if fit is not kick:
            assert v["how"].startswith("dense AC fit") and rec["fine"][term]["stable"] is settled, v
            # the finer method found the mode itself, where it is
            near = [q for q in rec["fine"][term]["poles_in_windows"] if abs(q[0] / tk["f_Hz"] - 1) < 0.01]
            assert near and max(q[1] for q in near) == pytest.approx(tk["zeta"], rel=0.05, abs=2e-4), near
        else:
            assert v["how"] == "fit and kick agree"
    crit = dict(mc.criterion(mc.load_spec()))
    rec["leq_nH"], rec["rloss_ohm"] = crit["leq_target_nH"], 0.0          # the criterion met: the port decides
    assert mc.seed_status(rec, crit) == status


# ---- pure functions
def test_fine_verdict_joins_the_sweeps_once():
    f = np.logspace(4, 10, 181)
    fd = np.linspace(10e6, 20e6, 11)
    p = complex(0.003, 1) * 2 * np.pi * 17e6
    F = lambda x: 1e9 / (2j * np.pi * x - p) + 1e9 / (2j * np.pi * x - np.conj(p)) + 5.0   # noqa: E731
    fd = np.concatenate([fd, f[100:102]])                 # two points the wide sweep has already
    v = S.fine_verdict(f, F(f), fd, F(fd))
    assert not v.stable and v.rhp[0][0] == pytest.approx(abs(p) / (2 * np.pi), rel=1e-6)
    assert v.rhp[0][1] == pytest.approx(p.real / abs(p), rel=1e-4)
    with pytest.raises(S.StabilityError):
        S.fine_verdict(f, F(f), np.array([]), np.array([]))


def test_suspects_and_windows():
    fit = S.FitVerdict(stable=False, rhp=[(5e6, 0.01), (20e6, 0.2)], poles=[(1e6, -0.5), (5e6, 0.01), (20e6, 0.2)])
    assert S.suspect_freqs(fit, None) == [20e6, 5e6]          # the fastest-growing first
    fit = S.FitVerdict(stable=True, poles=[(1e6, -0.5), (18e6, -0.03), (2e9, -0.4)])
    assert S.suspect_freqs(fit, None) == [18e6]               # no RHP pole: the least damped one
    h = S.FINE["HALF_WIDTH"]
    # the kick's ringing just inside / just outside the fit's window: merged / a window of its own
    assert S.suspect_freqs(fit, 18e6 * (1 + 0.99 * h)) == [18e6]
    assert S.suspect_freqs(fit, 18e6 * (1 + 1.01 * h)) == [18e6, 18e6 * (1 + 1.01 * h)]
    assert S.suspect_freqs(None, None) == []
    many = [1e6 * 3 ** k for k in range(S.FINE["MAX_WINDOWS"] + 2)]
    assert len(S.windows(many)) == S.FINE["MAX_WINDOWS"]


@pytest.mark.parametrize("f_ring", [17e6, 230e6])
def test_ring_hz(f_ring):
    Tk = S.KICK["TSTOP"]
    t = np.linspace(0, Tk, 40001)
    v = 1.1 + 1e-3 * np.exp(-t / Tk) * np.sin(2 * np.pi * f_ring * t) + 1e-4 * t / Tk
    assert S.ring_hz(t, v, Tk) == pytest.approx(f_ring, rel=0.05)      # well inside a window (FINE HALF_WIDTH)
    assert S.ring_hz(t, 1.1 + 1e-4 * (t / Tk) ** 2, Tk) is None           # a drift, no ringing
