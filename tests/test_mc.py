"""Mismatch Monte Carlo (sim/gyrator_core/mc.py), spec row mc_yield.

Gates, each with a case just past its limit (fails) and one just inside (passes):
  * a seed's criterion, read from the spec row (never retyped): |Rloss| <= rloss_abs_max_ohm and
    |Leq - target| <= leq_tol_pct of the target, both sides, and a stable port;
  * the re-simulation check: Leq within benches.LEQ_REL_TOL, Rloss within RLOSS_ABS_TOL_OHM +
    RLOSS_REL_TOL |Rloss|;
  * the seeds differ: Rloss spread at the nominal code >= SPREAD_MIN_OHM, no two seeds equal;
  * without mismatch the loop lands on the map's code (LAND_REL_TOL) and every seed is the same.
The parser fails closed on a missing verification or a short Newton trace.
Every deck carries the maps' operating-point seed (`.nodeset`, op_seed) and tolerates maps.ALLOW only.
`--seeds N` beyond the spec's count (make yield) runs the same code: `--first 40 --seeds 2` reproduces
the flow's seed 40 and solves seed 41.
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
    op = mc.op_seed(d["corner"], d["supply"], nom, netlist=netlist, root=mc.RUNS / "tests" / "fresh_op")
    jobs = []
    for s in (r["seed"], r["seed"] + 1):
        deck = mc.render_vdrive_deck([dict(c1=r["c1"], c2=r["c2"], trim=nom["trim"], band=nom["band"])],
                                     corner=d["corner"], supply=d["supply"], f0=B.f0_hz(SPEC), seed=s, netlist=netlist,
                                     nodeset=op["nodeset"])
        jobs.append((deck, mc.RUNS / "tests" / f"fresh_seed{s}", "mc_vdrive", dict(expect=["zr0", "zi0"])))
    import maps as MP
    res = ngspice.run_many(jobs, workers=2, allow=MP.ALLOW)
    got = [mc.vdrive_z(x, 1, B.f0_hz(SPEC))[0] for x in res]
    assert mc.resim_agrees(r, got[0])[0], (r, got[0])
    assert not mc.resim_agrees(r, got[1])[0], (r, got[1])


def test_make_yield_more_seeds_same_code(spice_kit, flow):
    """`--seeds N` with N > the spec's count (make yield) runs the same code: here seeds 40..41 of it
    (`--first 40 --seeds 2`, the run of `--seeds 41` restricted to its last two seeds; a seed is its
    `setseed`, whatever else the process ran).  The flow's last seed (40) is reproduced (C1, C2, Leq,
    Rloss, pass) although it is solved in another process, on another worker split; the one beyond
    the flow's (41) is solved and differs from it; mc_40-41.json is written, figures.json is not."""
    d = _mc_json()
    last = CRIT["seed_base"] + CRIT["seeds"] - 1
    figs_before = mc.FIGURES_JSON.read_text() if mc.FIGURES_JSON.is_file() else None
    assert mc.main(["--first", str(last), "--seeds", "2"]) == 0
    default, path = mc.output_path(last, 2, CRIT, dev=False)
    assert not default and path == mc.OUT / f"mc_{last}-{last + 1}.json"
    y = json.loads(path.read_text())
    assert [r["seed"] for r in y["seeds"]] == [last, last + 1]
    assert y["checks_ok"]
    ref = next(r for r in d["seeds"] if r["seed"] == last)
    # the same solve to solver noise (C printed with 6 digits, Rloss near 0 to ~1e-5 ohm)
    tol = {"c1": dict(rel=1e-4), "c2": dict(rel=1e-4), "leq_nH": dict(rel=1e-5), "rloss_ohm": dict(abs=1e-3)}
    a = y["seeds"][0]
    for k, t in tol.items():
        assert a[k] == pytest.approx(ref[k], **t), (a["seed"], k, a[k], ref[k])
    assert a["pass"] == ref["pass"]
    b = y["seeds"][1]          # beyond the flow's seeds: another draw
    assert b["nominal_code"] != a["nominal_code"]
    assert (mc.FIGURES_JSON.read_text() if mc.FIGURES_JSON.is_file() else None) == figs_before


def test_output_paths():
    """Only the spec's run (seed_base, criterion count) is the default one (mc.json + figures.json)."""
    base, n = CRIT["seed_base"], CRIT["seeds"]
    assert mc.output_path(base, n, CRIT, dev=False) == (True, mc.MC_JSON)
    assert mc.output_path(base, n, CRIT, dev=True) == (True, mc.RUNS / "mc_dev.json")
    assert mc.output_path(base, n + 1, CRIT, dev=False) == (False, mc.OUT / f"mc_{n + 1}.json")
    assert mc.output_path(base + 1, n, CRIT, dev=False) == (False, mc.OUT / f"mc_{base + 1}-{base + n}.json")
    assert mc.output_path(base, 2, CRIT, dev=True, out=True) == (False, mc.RUNS / "mc_2_dev.json")


def test_header_carries_the_nodeset():
    """The operating-point seed's `.nodeset` lines go into the header after the DUT; without them
    the header is dut.py's."""
    corner, supply = mc.condition(SPEC)
    plain = mc.header(corner, supply, mismatch=True)
    ns = ".nodeset v(in)=1.1\n.nodeset v(xdut.g9)=1.2\n"
    h = mc.header(corner, supply, mismatch=True, nodeset=ns)
    assert ".nodeset" not in plain and h == plain.rstrip("\n") + "\n" + ns
    assert mc.header(corner, supply, mismatch=True, nodeset="") == plain


def test_every_run_tolerates_the_maps_allow_list_only(monkeypatch):
    """The seeds' run and the re-simulation pass maps.ALLOW (by import, the same object) and the
    seed's `.nodeset` to ngspice; nothing else is allowed."""
    import maps as MP
    seen = []

    class Stop(Exception):
        pass

    def fake_run(deck, run_dir, name, **kw):
        seen.append((name, deck, kw.get("allow")))
        raise Stop

    monkeypatch.setattr(mc.ngspice, "run", fake_run)
    corner, supply = mc.condition(SPEC)
    nom = dict(trim=-10e-6, band=2, c1=3e-12, c2=0.8e-12)
    op = dict(nodeset=".nodeset v(in)=1.15\n", nodes={"in": 1.15}, idd_mA=3.4)
    with pytest.raises(Stop):
        mc.run_seeds([1], corner=corner, supply=supply, nom=nom, f0=B.f0_hz(SPEC), crit=CRIT, tag="t",
                     workers=1, op=op)
    monkeypatch.setattr(mc.ngspice, "run_many", lambda jobs, workers=None, **kw: seen.append(
        ("run_many", jobs[0][0], kw.get("allow"))) or (_ for _ in ()).throw(Stop()))
    with pytest.raises(Stop):
        mc.resimulate([dict(seed=1, c1=3e-12, c2=0.8e-12)], corner=corner, supply=supply, nom=nom,
                      f0=B.f0_hz(SPEC), op=op)
    assert [x[0] for x in seen] == ["mc_seeds", "run_many"]
    for _, deck, allow in seen:
        assert allow is MP.ALLOW
        assert ".nodeset v(in)=1.15" in deck


def test_op_seed_is_the_maps_operating_point(spice_kit, flow):
    """op_seed runs maps.Condition.prepare at the code: a normal core (v(in) near its bias, every
    gate finite and inside the rails), one `.nodeset` line per node it returns."""
    corner, supply = mc.condition(SPEC)
    op = mc.op_seed(corner, supply, dict(band=2, trim=-10e-6), root=mc.RUNS / "tests" / "op_seed")
    lines = [ln for ln in op["nodeset"].splitlines() if ln.startswith(".nodeset")]
    assert len(lines) == len(op["nodes"]) >= 2 and op["idd_mA"] > 0
    vdd = float(supply)
    assert all(-0.1 <= v <= vdd + 0.1 for v in op["nodes"].values()), op["nodes"]
    assert 0.3 * vdd < op["nodes"]["in"] < vdd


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
