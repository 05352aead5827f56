"""Mismatch Monte Carlo (sim/gyrator_core/mc.py), spec row mc_yield.

Gates, each with a case just past its limit (fails) and one just inside (passes):
  * a seed's criterion, read from the spec row (never retyped): |Rloss| <= rloss_abs_max_ohm and
    |Leq - target| <= leq_tol_pct of the target, both sides, and a stable port;
  * the re-simulation check: Leq within benches.LEQ_REL_TOL, Rloss within RLOSS_ABS_TOL_OHM +
    RLOSS_REL_TOL |Rloss|;
  * the seeds differ: Rloss spread at the nominal code >= SPREAD_MIN_OHM, no two seeds equal;
  * without mismatch the loop lands on the map's code (LAND_REL_TOL) and every seed is the same.
The parser fails closed on a missing verification or a short Newton trace.
With ngspice: a seed re-simulated in a fresh process seeded by `.option seed` reproduces the loop's
Leq/Rloss (the flow's mc.json), and the NEXT seed there does not (the check can tell seeds apart).
The flow's mc.json (written by the flow test / `make`): 40 seeds 1..40, every check passed, the
figure in figures.json equal to its count.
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
import mc  # noqa: E402
from pgflow import ngspice  # noqa: E402

SPEC = mc.load_spec()
CRIT = mc.criterion(SPEC)
LT = CRIT["leq_target_nH"]
LTOL = CRIT["leq_tol_pct"] / 100 * LT
RMAX = CRIT["rloss_abs_max_ohm"]


def rec(leq=None, r=0.0, stable=True):
    return dict(leq_nH=LT if leq is None else leq, rloss_ohm=r, stable=stable)


def test_criterion_is_the_spec_rows():
    row = mc.row(SPEC)
    assert row["key"] == "mc_pass_seeds"
    c = row["criterion"]
    assert (CRIT["seeds"], CRIT["seed_base"], RMAX, LT, CRIT["leq_tol_pct"]) == (
        c["seeds"], c["seed_base"], c["rloss_abs_max_ohm"], c["leq_target_nH"], c["leq_tol_pct"])
    corner, supply = mc.condition(SPEC)
    assert supply in row["supplies"] and corner in SPEC["conditions"]["mismatch_lib"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,ok", [(1.005, False), (0.995, True)])
def test_seed_gate_rloss(sign, frac, ok):
    assert mc.seed_passes(rec(r=sign * frac * RMAX), CRIT) is ok


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,ok", [(1.005, False), (0.995, True)])
def test_seed_gate_leq(sign, frac, ok):
    assert mc.seed_passes(rec(leq=LT + sign * frac * LTOL), CRIT) is ok


def test_seed_gate_needs_a_stable_port():
    assert mc.seed_solved(rec(stable=False), CRIT) and not mc.seed_passes(rec(stable=False), CRIT)
    assert not mc.seed_passes(rec(stable=None), CRIT)


@pytest.mark.parametrize("frac,ok", [(1.01, False), (0.99, True)])
def test_resim_gate_leq(frac, ok):
    main = dict(leq_nH=60.0, rloss_ohm=0.0)
    other = dict(leq_nH=60.0 * (1 + frac * B.LEQ_REL_TOL), rloss_ohm=0.0)
    assert mc.resim_agrees(main, other)[0] is ok


@pytest.mark.parametrize("frac,ok", [(1.01, False), (0.99, True)])
def test_resim_gate_rloss(frac, ok):
    main = dict(leq_nH=60.0, rloss_ohm=-5.0)
    lim = B.RLOSS_ABS_TOL_OHM + B.RLOSS_REL_TOL * 5.0
    assert mc.resim_agrees(main, dict(leq_nH=60.0, rloss_ohm=-5.0 - frac * lim))[0] is ok
    assert mc.resim_agrees(main, dict(leq_nH=60.0, rloss_ohm=-5.0 + frac * lim))[0] is ok


def _spread_recs(std):
    # two values +-std: population std = std exactly
    return [dict(nominal_code=dict(rloss_ohm=(std if i % 2 else -std) + 1e-6 * i, leq_nH=60.0 + i))
            for i in range(4)]


@pytest.mark.parametrize("frac,ok", [(0.99, False), (1.01, True)])
def test_spread_gate(frac, ok):
    assert mc.spread_ok(_spread_recs(frac * mc.SPREAD_MIN_OHM))[0] is ok


def test_spread_gate_catches_repeated_seeds():
    r = _spread_recs(10.0)
    r[1] = dict(r[0])
    assert not mc.spread_ok(r)[0]


@pytest.mark.parametrize("frac,ok", [(1.01, False), (0.99, True)])
def test_landing_gate(frac, ok):
    nom = dict(c1=2e-12, c2=0.4e-12)
    for key in ("c1", "c2"):
        p = dict(c1=2e-12, c2=0.4e-12, rloss_ohm=0.0, leq_nH=60.0)
        p[key] *= 1 + frac * mc.LAND_REL_TOL
        assert mc.lands_on_nominal([p, dict(p)], nom)[0] is ok


def test_landing_gate_needs_identical_seeds():
    nom = dict(c1=2e-12, c2=0.4e-12)
    p = dict(c1=2e-12, c2=0.4e-12, rloss_ohm=0.0, leq_nH=60.0)
    assert not mc.lands_on_nominal([p, dict(p, rloss_ohm=0.1)], nom)[0]


def _lines(seed, n_it, ver=True):
    out = [f"MCIT {seed} {k} 1e-12 3e-13 0.1 37.7" for k in range(n_it)]
    if ver:
        out.append(f"MCVER {seed} 1e-12 3e-13 0.01 37.69")
    return "\n".join(out)


def test_parser_reads_and_fails_closed():
    got = mc.parse_seeds(_lines(3, mc.NEWTON_ITERS), [3], 1e8)
    assert got[3]["leq_nH"] == pytest.approx(37.69 / (2 * math.pi * 1e8) * 1e9)
    assert got[3]["nominal_code"]["rloss_ohm"] == 0.1
    with pytest.raises(mc.MCError):
        mc.parse_seeds(_lines(3, mc.NEWTON_ITERS, ver=False), [3], 1e8)
    with pytest.raises(mc.MCError):
        mc.parse_seeds(_lines(3, mc.NEWTON_ITERS - 1), [3], 1e8)
    with pytest.raises(mc.MCError):
        mc.parse_seeds(_lines(3, mc.NEWTON_ITERS) + "\nMCVER 3 1e-12 nan 0 0", [3], 1e8)
    with pytest.raises(mc.MCError):
        mc.parse_seeds(_lines(4, mc.NEWTON_ITERS), [3], 1e8)


def test_chunks_cover_every_seed_once():
    seeds = list(range(1, 41))
    parts = mc.chunks(seeds, 2)
    assert len(parts) == 2 and sum(parts, []) == seeds


# ------------------------------------------------------------------------------ the flow's run
def _mc_json() -> dict:
    assert mc.MC_JSON.is_file(), f"{mc.MC_JSON} missing: run sim/gyrator_core/mc.py (or the flow test) first"
    return json.loads(mc.MC_JSON.read_text())


def test_flow_mc_json(flow):
    d = _mc_json()
    seeds = [r["seed"] for r in d["seeds"]]
    assert seeds == list(range(CRIT["seed_base"], CRIT["seed_base"] + CRIT["seeds"]))
    assert d["checks_ok"], d["checks"]
    assert all(x["agree"] for x in d["checks"]["resim"]) and len(d["checks"]["resim"]) == mc.N_CHECK_SEEDS
    assert d["checks"]["spread"]["ok"] and d["checks"]["no_mismatch"]["ok"]
    assert len(d["checks"]["kick"]["seeds"]) == mc.N_CHECK_SEEDS       # reported beside, not gated
    assert d["pass_seeds"] == sum(mc.seed_passes(r, CRIT) for r in d["seeds"])
    figs = json.loads(mc.FIGURES_JSON.read_text())
    assert figs[mc.VIEW][d["corner"]][d["supply"]]["mc_pass_seeds"] == d["pass_seeds"]


def test_fresh_process_tells_seeds_apart(spice_kit, flow):
    """The seed the loop solved, re-simulated by `.option seed=N` (voltage drive), agrees; the same
    code under seed N + 1 does not (a check that could not tell seeds apart would pass both)."""
    d = _mc_json()
    r = next(x for x in d["seeds"] if x["solved"])
    nom = d["nominal"]
    netlist = Path(d["netlist"])
    jobs = []
    for s in (r["seed"], r["seed"] + 1):
        deck = mc.render_vdrive_deck([dict(c1=r["c1"], c2=r["c2"], trim=nom["trim"], band=nom["band"])],
                                     corner=d["corner"], supply=d["supply"], f0=B.f0_hz(SPEC), seed=s, netlist=netlist)
        jobs.append((deck, mc.RUNS / "tests" / f"fresh_seed{s}", "mc_vdrive", dict(expect=["zr0", "zi0"])))
    res = ngspice.run_many(jobs, workers=2)
    got = [mc.vdrive_z(x, 1, B.f0_hz(SPEC))[0] for x in res]
    assert mc.resim_agrees(r, got[0])[0], (r, got[0])
    assert not mc.resim_agrees(r, got[1])[0], (r, got[1])


def test_make_yield_more_seeds_same_code(spice_kit, flow):
    """`--seeds N` (make yield) runs the same code: its seeds 1..3 reproduce the flow's mc.json
    seeds 1..3 (C1, C2, Leq, Rloss) although the seeds are split over the workers differently,
    and it writes mc_<N>.json, not figures.json."""
    d = _mc_json()
    figs_before = mc.FIGURES_JSON.read_text() if mc.FIGURES_JSON.is_file() else None
    assert mc.main(["--seeds", "3"]) == 0
    y = json.loads((mc.OUT / "mc_3.json").read_text())
    assert [r["seed"] for r in y["seeds"]] == [1, 2, 3]
    # the same solve to solver noise (C printed with 6 digits, Rloss near 0 to ~1e-5 ohm)
    tol = {"c1": dict(rel=1e-4), "c2": dict(rel=1e-4), "leq_nH": dict(rel=1e-5), "rloss_ohm": dict(abs=1e-3)}
    for a, b in zip(y["seeds"], d["seeds"][:3]):
        for k, t in tol.items():
            assert a[k] == pytest.approx(b[k], **t), (a["seed"], k, a[k], b[k])
        assert a["pass"] == b["pass"]
    assert (mc.FIGURES_JSON.read_text() if mc.FIGURES_JSON.is_file() else None) == figs_before


def _stab(open_poles, load_poles):
    v = lambda p: dict(stable=not p, rhp_poles=[[f, 0.1] for f in p])   # noqa: E731
    return dict(seed=7, stable=not (open_poles or load_poles),
                stability=dict(open=v(open_poles), **{"50ohm": v(load_poles)}))


@pytest.mark.parametrize("frac,suspect", [(1.01, True), (0.99, False)])
def test_suspect_pole_limit(frac, suspect):
    """A fit verdict resting only on poles >= SUSPECT_F_HZ goes to the kick; one pole below keeps it."""
    r = _stab([frac * mc.SUSPECT_F_HZ], [])
    assert bool(mc.suspect_terms(r)) is suspect
    r = _stab([2 * mc.SUSPECT_F_HZ], [frac * mc.SUSPECT_F_HZ])
    assert bool(mc.suspect_terms(r)) is suspect


@pytest.mark.parametrize("kick_stable", [True, False])
def test_confirm_by_kick(monkeypatch, kick_stable):
    r = _stab([2 * mc.SUSPECT_F_HZ], [])
    fake = [dict(seed=7, open=dict(kick_stable=kick_stable, kick_growth=0.0 if kick_stable else 3.0),
                 **{"50ohm": dict(kick_stable=True, kick_growth=0.0)})]
    monkeypatch.setattr(mc, "kick_check", lambda recs, **kw: fake)
    mc.confirm_by_kick([r])
    assert r["stable"] is kick_stable
    assert ("fit_overridden" in r["stability"]["open"]) is kick_stable


@pytest.mark.parametrize("frac,sees", [(1.01, True), (0.99, False)])
def test_kick_sees_limit(frac, sees):
    """The kick is asked only about poles that grow by KICK_SEES_EFOLDS over a third of its run."""
    import maps as MP
    f = 200e6
    re_rel = frac * mc.KICK_SEES_EFOLDS * 3 / (2 * math.pi * f * MP.KICK["TSTOP"])
    assert mc.kick_sees(f, re_rel) is sees
    r = _stab([f], [])
    r["stability"]["open"]["rhp_poles"] = [[f, re_rel]]
    assert bool(mc.suspect_terms(r)) is sees


@pytest.mark.parametrize("frac,kept", [(0.99, True), (1.01, False)])
def test_consistent_poles_limit(frac, kept):
    """A pole of the full fit counts when both half-sample fits find it within POLE_MATCH_REL."""
    f = 25e6
    full = [[f, 0.05]]
    near = [[f * (1 + frac * mc.POLE_MATCH_REL), 0.05]]
    assert bool(mc.consistent_poles(full, [near, [[f, 0.05]]])) is kept
    assert not mc.consistent_poles(full, [[[f, 0.05]], []])       # missing in one half: spurious


def test_stability_of_known_answer():
    """A series R-L with R = -60 ohm: open port (no loop) stable, into 50 ohm the loop has -10 ohm:
    a real right-half-plane pole at (60 - 50) / (2 pi L) = 26.5 MHz, found by all three fits."""
    import stability as S
    f = np.logspace(math.log10(S.AC["FSTART"]), math.log10(S.AC["FSTOP"]), 6 * S.AC["NPD"] + 1)
    L = 60e-9
    z = -60.0 + 2j * np.pi * f * L
    v = mc.stability_of(f, z)
    assert v["open"]["stable"] and not v["50ohm"]["stable"]
    (p, _), = v["50ohm"]["rhp_poles"]
    assert p == pytest.approx(10.0 / (2 * math.pi * L), rel=1e-3)
    z = -40.0 + 2j * np.pi * f * L                                  # loop +10 ohm: stable
    assert mc.stability_of(f, z)["stable"]
