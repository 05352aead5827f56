"""Port stability by two methods that must agree (sim/gyrator_core/stability.py): a rational (AAA)
pole fit of Z(s) and of 1/(Z(s) + 50 ohm) with no stability enforced, and a transient kick with the
port open and into 50 ohm.

Known answers (ideal DUTs in tests/cases, same benches and bias emulation as the core):
  * a parallel tank with a negative / positive resistance RP: the open port's pole pair at
    sigma = +-1 % of omega (just past / just inside the imaginary axis, 100 x RHP_MARGIN) ->
    unstable / stable open by both methods; stable into 50 ohm;
  * a series R-L-C with R = -60 / -40 ohm into 50 ohm: the loop resistance is -10 / +10 ohm ->
    unstable / stable by both methods (its open port is not asked: a negative series R with no
    port capacitance has no loop, and any port capacitance would close one);
  * the kick's own limit (GROWTH_UNSTABLE = 0.5 of the response left after a third of the run): a
    stable tank whose growth is 0.45 reads stable, one at 0.55 reads "not decaying" (the kick
    then disagrees with the fit, which is what the agreement check is for);
  * AAA on synthetic rational functions: it finds a right-half-plane pole, and finds none where
    there is none.
The core itself (schematic, tt, 1.8 V): both methods agree, open and into 50 ohm.
"""
from __future__ import annotations

import math
import os
import string
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import benches as B  # noqa: E402
import stability as S  # noqa: E402

from pgflow import ngspice, paths  # noqa: E402

TB = paths.BUILD / "tests" / "test_stability"
PINS = ["vbp", "vss", "in", "vdd", "vbc", "vb2", "vbn6", "vbn1"]     # not the yaml order
L, C, RS = 60e-9, 0.42e-12, 0.1
W0 = 1 / math.sqrt(L * C)


def rp_for_sigma(sigma: float) -> float:
    """RP of the parallel tank whose pole pair sits at Re p = sigma (RS's own damping included)."""
    g = -(sigma + RS / (2 * L)) * 2 * C         # sigma = -(1/(RP C) + RS/L) / 2
    return 1.0 / g


def rp_for_growth(growth: float) -> float:
    """RP whose kick response keeps `growth` of its peak-to-peak from one third of the run to the next."""
    return rp_for_sigma(math.log(growth) / (S.KICK["TSTOP"] / 3))


CASES = {   # name: (cell, values, {termination: expected stable})
    "tank_rhp_1pct": ("stab_dut_parallel", dict(L=L, RS=RS, C=C, RP=rp_for_sigma(+0.01 * W0)),
                      {"open": False, "50ohm": True}),
    "tank_lhp_1pct": ("stab_dut_parallel", dict(L=L, RS=RS, C=C, RP=rp_for_sigma(-0.01 * W0)),
                      {"open": True, "50ohm": True}),
    "series_m60": ("stab_dut_series", dict(L=L, C=C, R=-60.0), {"50ohm": False}),
    "series_m40": ("stab_dut_series", dict(L=L, C=C, R=-40.0), {"50ohm": True}),
}
KICK_LIMIT = {"growth_0p45": rp_for_growth(0.45), "growth_0p55": rp_for_growth(0.55)}


def dut(name: str, cell: str, values: dict) -> Path:
    text = string.Template((B.CASES / f"{cell}.spice").read_text()).substitute(
        PINS=" ".join(PINS), **{k: repr(float(v)) for k, v in values.items()})
    p = TB / name / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.fixture(scope="module")
def runs(spice_kit):
    spec, design = B.load_inputs()
    jobs, slices = [], {}
    for name, (cell, vals, want) in CASES.items():
        js = S.jobs_for(TB / name, spec=spec, design=design, corner="tt", supply="1.8",
                        netlist_path=dut(name, cell, vals), terminations=tuple(want))
        slices[name] = (len(jobs), len(js))
        jobs += js
    for name, rp in KICK_LIMIT.items():
        nl = dut(name, "stab_dut_parallel", dict(L=L, RS=RS, C=C, RP=rp))
        deck = S.render("stab_kick", spec=spec, design=design, corner="tt", supply="1.8", netlist_path=nl,
                        termination="open")
        slices[name] = (len(jobs), 1)
        jobs.append((deck, TB / name / "stab_kick_open", "stab_kick", dict(expect_files=["stab_kick.txt"])))
    nl = B.NETLISTS["schematic"]
    if not nl.is_file() or nl.stat().st_mtime < B.DESIGN_YAML.stat().st_mtime:
        import subprocess
        subprocess.run([sys.executable, str(REPO / "xschem" / "gen_gyrator_core.py"), "--netlist"],
                       cwd=REPO, check=True, capture_output=True)
    js = S.jobs_for(TB / "core", spec=spec, design=design, corner="tt", supply="1.8", netlist_path=nl)
    slices["core"] = (len(jobs), len(js))
    jobs += js
    res = ngspice.run_many(jobs, workers=min(4, len(os.sched_getaffinity(0))))
    return {k: res[i:i + n] for k, (i, n) in slices.items()}


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer_both_methods(runs, name):
    _, _, expected = CASES[name]
    v = S.verdicts(runs[name], tuple(expected))
    for term, want in expected.items():
        assert v[term]["stable_fit"] is want, (term, v[term])
        assert v[term]["stable_kick"] is want, (term, v[term])
        assert v[term]["agree"]


@pytest.mark.parametrize("name,stable", [("growth_0p45", True), ("growth_0p55", False)])
def test_kick_limit(runs, name, stable):
    tab = runs[name][0].wrdata("stab_kick.txt")
    k = S.kick_verdict(tab.col("time"), np.real(tab.col("v(in)")))
    want = float(name.split("_")[1].replace("p", "."))
    assert k.growth == pytest.approx(want, rel=0.05), k
    assert k.stable is stable, k


def test_core_schematic_both_methods_agree(runs):
    v = S.verdicts(runs["core"])
    assert all(x["agree"] for x in v.values()), v
    # the fixed-code core: negative Re Z at its SRF -> the open port runs away (to the rail);
    # 50 ohm damps it
    assert v["open"]["stable_fit"] is False and v["50ohm"]["stable_fit"] is True, v
    assert abs(v["open"]["kick_shift_V"]) > S.RUNAWAY_V, v


# ---- AAA on synthetic data (no simulation)
def _synthetic(poles, f):
    s = 2j * np.pi * f
    return sum(1e9 / (s - p) + 1e9 / (s - np.conj(p)) for p in poles) + 5.0


@pytest.mark.parametrize("sigma_frac,stable", [(+0.01, False), (-0.01, True), (+0.002, False), (-0.002, True)])
def test_fit_finds_the_pole_side(sigma_frac, stable):
    f = np.logspace(4, 10, 181)
    w1, w2 = 2 * np.pi * 0.8e9, 2 * np.pi * 0.2e9
    poles = [complex(sigma_frac * w1, w1), complex(-0.1 * w2, w2)]
    v = S.fit_verdict(f, _synthetic(poles, f))
    assert v.stable is stable, v
    if not stable:
        assert len(v.rhp) == 1 and v.rhp[0][0] == pytest.approx(0.8e9, rel=1e-3)
        assert v.rhp[0][1] == pytest.approx(sigma_frac, rel=1e-2)


def test_kick_verdict_fails_closed_on_short_data():
    t = np.linspace(0, S.KICK["TSTOP"] / 2, 1000)
    with pytest.raises(S.StabilityError):
        S.kick_verdict(t, np.zeros_like(t))


@pytest.mark.parametrize("shift,stable", [(0.049, True), (0.051, False), (-0.051, False)])
def test_runaway_limit(shift, stable):
    """A port that ends RUNAWAY_V (50 mV) from its operating point ran away, whatever it rings."""
    T = S.KICK["TSTOP"]
    t = np.linspace(0, T, 30001)
    ring = 1e-3 * np.exp(-t / (T / 20)) * np.sin(2 * np.pi * 1e9 * t)   # decays: stable by itself
    v = 1.2 + ring + shift * np.clip((t - 5e-9) / 20e-9, 0, 1)            # settles `shift` away
    assert S.kick_verdict(t, v).stable is stable
