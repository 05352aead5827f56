"""Port stability by two methods that must agree (sim/gyrator_core/stability.py, run by the maps'
check benches): a rational (AAA) pole fit of Z(s) and of 1/(Z(s) + 50 ohm) from the wideband Zin
(tests/cases/map_zin_wide.spice) with no stability enforced, and a transient kick with the port
open and into 50 ohm (tests/cases/map_kick.spice).

Known answers (ideal DUTs in tests/cases, the same benches, header and bias emulation as the core,
through maps.Condition):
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
The core itself (the committed schematic netlist, tt, 1.8 V, one code point of the maps' range):
both methods agree, open and into 50 ohm.
"""
from __future__ import annotations

import math
import string
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import dut as D  # noqa: E402
import maps  # noqa: E402
import stability as S  # noqa: E402

from pgflow import paths  # noqa: E402

TB = paths.BUILD / "tests" / "test_stability"
PINS = ["vbp", "vss", "in", "ibb", "vdd", "vtn", "vb2", "vbn6", "band", "vg3", "vtp", "vbn1"]   # not the yaml order
L, C, RS = 60e-9, 0.42e-12, 0.1
W0 = 1 / math.sqrt(L * C)


def rp_for_sigma(sigma: float) -> float:
    """RP of the parallel tank whose pole pair sits at Re p = sigma (RS's own damping included)."""
    g = -(sigma + RS / (2 * L)) * 2 * C         # sigma = -(1/(RP C) + RS/L) / 2
    return 1.0 / g


def rp_for_growth(growth: float) -> float:
    """RP whose kick response keeps `growth` of its peak-to-peak from one third of the run to the next."""
    return rp_for_sigma(math.log(growth) / (maps.KICK["TSTOP"] / 3))


CASES = {   # name: (cell, values, {termination: expected stable})
    "tank_rhp_1pct": ("stab_dut_parallel", dict(L=L, RS=RS, C=C, RP=rp_for_sigma(+0.01 * W0)),
                      {"open": False, "50": True}),
    "tank_lhp_1pct": ("stab_dut_parallel", dict(L=L, RS=RS, C=C, RP=rp_for_sigma(-0.01 * W0)),
                      {"open": True, "50": True}),
    "series_m60": ("stab_dut_series", dict(L=L, C=C, R=-60.0), {"50": False}),
    "series_m40": ("stab_dut_series", dict(L=L, C=C, R=-40.0), {"50": True}),
}
KICK_LIMIT = {"growth_0p45": rp_for_growth(0.45), "growth_0p55": rp_for_growth(0.55)}
CODE = dict(band=1, trim=0.0, c1=1e-12, c2=1e-12)        # the stand-ins ignore the code


def dut(name: str, cell: str, values: dict) -> Path:
    text = string.Template((D.CASES / f"{cell}.spice").read_text()).substitute(
        PINS=" ".join(PINS), **{k: repr(float(v)) for k, v in values.items()})
    p = TB / name / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def condition(netlist: Path, root: Path) -> maps.Condition:
    spec = D.load_spec()
    codes, _ = maps.codes_of(D.load(netlist))
    return maps.Condition("tt", "1.8", spec=spec, netlist=netlist, codes=codes, root=root)


def check(netlist: Path, root: Path, code: dict) -> dict:
    """The wideband Zin (pole fit) and the kicks at one code point -> the verdicts."""
    cond = condition(netlist, root)
    cps = [(0.0, "0", code["band"], code["trim"], code["c1"], code["c2"])]
    return dict(cond.step_wide(cps)[0], **cond.step_kick(cps)[0])


@pytest.fixture(scope="module")
def runs(spice_kit, flow):       # flow: the committed netlist (its first step) exists
    from concurrent.futures import ThreadPoolExecutor
    jobs = {name: (dut(name, cell, vals), CODE) for name, (cell, vals, _) in CASES.items()}
    jobs.update({name: (dut(name, "stab_dut_parallel", dict(L=L, RS=RS, C=C, RP=rp)), CODE)
                 for name, rp in KICK_LIMIT.items()})
    d = D.load(D.NETLIST)
    codes, _ = maps.codes_of(d)
    jobs["core"] = (D.NETLIST, dict(band=1, trim=0.0, c1=math.sqrt(codes["c1_min"] * codes["c1_max"]),
                                    c2=math.sqrt(codes["c2_min"] * codes["c2_max"])))
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {n: ex.submit(check, nl, TB / n, code) for n, (nl, code) in jobs.items()}
        return {n: f.result() for n, f in futs.items()}


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer_both_methods(runs, name):
    _, _, expected = CASES[name]
    v = runs[name]
    for term, want in expected.items():
        assert v[f"fit_{term}"] is want, (term, v)
        assert v[f"kick_{term}"] is want, (term, v)


@pytest.mark.parametrize("name,stable", [("growth_0p45", True), ("growth_0p55", False)])
def test_kick_limit(runs, name, stable):
    v = runs[name]
    want = float(name.split("_")[1].replace("p", "."))
    assert v["kick_open_growth"] == pytest.approx(want, rel=0.05), v
    assert v["kick_open"] is stable, v


def test_core_schematic_both_methods_agree(runs):
    v = runs["core"]
    for term in ("open", "50"):
        assert v[f"fit_{term}"] is not None and v[f"kick_{term}"] is not None, v
        assert v[f"fit_{term}"] is v[f"kick_{term}"], (term, v)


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
    assert S.kick_verdict(t, v, tstop=T).stable is stable
