"""Mismatch Monte Carlo (sim/gyrator_core/mc.py), spec row mc_yield.

Gates, each with a case just past its limit (fails) and one just inside (passes):
  * a seed's criterion, read from the spec row (never retyped): |Rloss| <= rloss_abs_max_ohm and
    |Leq - target| <= leq_tol_pct of the target, both sides, and a stable port;
  * the re-simulation check: Leq within benches.LEQ_REL_TOL, Rloss within RLOSS_ABS_TOL_OHM +
    RLOSS_REL_TOL |Rloss|;
  * the seeds differ: Rloss spread at the nominal code >= SPREAD_MIN_OHM, no two seeds equal;
  * without mismatch the loop lands on the map's code (LAND_REL_TOL) and every seed is the same;
  * stability by both methods (pole fit, kick) per termination: where they agree their verdict,
    where they part (either order) or one gave none the seed is UNDECIDED -- never a pass -- until the
    finer method settles it (settle, seed_verdict, seed_status; both orders, with and without a
    finer verdict); a kick in the core's second DC state gives no verdict (IDD_STATE_FRACTION);
  * the counts pass / undecided / fail cover every seed once; the reported draw is read from the
    spec row mc_extra_seeds (a garbled row fails closed).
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
    return dict(leq_nH=LT if leq is None else leq, rloss_ohm=r, stable=stable, verdict={})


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


# the banks' code ranges (a maps.json meta.codes as maps.py writes it; tests/cases/mc_codes_maps.json)
CODES_CASE = Path(__file__).parent / "cases" / "mc_codes_maps.json"


def _codes():
    return mc.code_ranges(CODES_CASE)


def test_code_ranges_are_the_maps_meta_codes():
    m = json.loads(CODES_CASE.read_text())["meta"]["codes"]
    assert _codes() == {"c1": (m["c1_min"], m["c1_max"]), "c2": (m["c2_min"], m["c2_max"])}


@pytest.mark.parametrize("key", ["c1", "c2"])
@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("frac,ok", [(1.001, False), (0.999, True), (1.0, True)])
def test_seed_gate_code_range(key, end, frac, ok):
    """A seed solved (Leq and Rloss inside the criterion, port stable) at a C1 or C2 the banks cannot make
    is not solved: just past either end of either range fails, just inside and on the limit pass."""
    codes = _codes()
    crit = dict(CRIT, codes=codes)
    lo, hi = codes[key]
    inside = {"c1": sum(codes["c1"]) / 2, "c2": sum(codes["c2"]) / 2}
    # just past the end: below the minimum (end 0) or above the maximum (end 1); just inside: the other way
    x = (lo / frac) if end == 0 else (hi * frac)
    r = dict(rec(), **inside)
    r[key] = x
    assert mc.seed_solved(r, crit) is ok and mc.seed_passes(r, crit) is ok
    assert mc.seed_status(r, crit) == ("pass" if ok else "fail")
    # the other key alone out of range fails too, whatever this one is
    other = "c2" if key == "c1" else "c1"
    assert not mc.seed_solved(dict(r, **{other: codes[other][1] * 1.001}), crit)


@pytest.mark.parametrize("edit", ["no_meta", "no_codes", "no_c2_max", "text", "reversed", "zero", "truncated"])
def test_code_ranges_fail_closed(tmp_path, edit):
    """A maps.json without its code ranges, or with garbled ones, gives no count (MCError)."""
    d = json.loads(CODES_CASE.read_text())
    c = d["meta"]["codes"]
    if edit == "no_meta":
        del d["meta"]
    elif edit == "no_codes":
        del d["meta"]["codes"]
    elif edit == "no_c2_max":
        del c["c2_max"]
    elif edit == "text":
        c["c1_min"] = "0.6 pF"
    elif edit == "reversed":
        c["c2_min"], c["c2_max"] = c["c2_max"], c["c2_min"]
    elif edit == "zero":
        c["c1_min"] = 0.0
    p = tmp_path / "maps.json"
    text = json.dumps(d)
    p.write_text(text[: len(text) // 2] if edit == "truncated" else text)
    with pytest.raises(mc.MCError):
        mc.code_ranges(p)
    with pytest.raises(mc.MCError):
        mc.code_ranges(tmp_path / "absent.json")


def test_the_run_reads_the_code_ranges_before_any_simulation(tmp_path, monkeypatch):
    """mc.py on a maps.json whose nominal point is there but whose meta has no code ranges stops before
    the first ngspice run (no count without the ranges)."""
    d = json.loads(CODES_CASE.read_text())
    del d["meta"]["codes"]
    p = tmp_path / "maps.json"
    p.write_text(json.dumps(d))
    monkeypatch.setattr(mc, "op_seed", lambda *a, **k: pytest.fail("simulated without the code ranges"))
    with pytest.raises(mc.MCError, match="code ranges"):
        mc.main(["--maps", str(p), "--out", str(tmp_path / "runs"), "--figures", str(tmp_path / "fig.json")])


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


def _run_crit(d: dict) -> dict:
    """The criterion the run counted with: the spec's, plus the code ranges of the run's maps.json (read
    again here, and equal to what the run wrote)."""
    codes = mc.code_ranges(Path(d["maps"]))
    assert {k: tuple(v) for k, v in d["criterion"]["codes"].items()} == codes
    return dict(CRIT, codes=codes)


def test_flow_mc_json(flow):
    d = _mc_json()
    crit = _run_crit(d)
    seeds = [r["seed"] for r in d["seeds"]]
    assert seeds == list(range(CRIT["seed_base"], CRIT["seed_base"] + CRIT["seeds"]))
    assert d["checks_ok"], d["checks"]
    assert all(x["agree"] for x in d["checks"]["resim"]) and len(d["checks"]["resim"]) == mc.N_CHECK_SEEDS
    assert d["checks"]["spread"]["ok"] and d["checks"]["no_mismatch"]["ok"]
    assert d["pass_seeds"] == sum(mc.seed_passes(r, crit) for r in d["seeds"])
    assert d["counts"] == mc.counts_of(d["seeds"], crit) and sum(d["counts"].values()) == CRIT["seeds"]
    assert all(r["solved"] == mc.seed_solved(r, crit) for r in d["seeds"])
    assert d["sweep_digits"] == mc.SWEEP_DIGITS
    for r in d["seeds"]:           # every solved seed has both methods and a settled verdict per termination
        if not r["solved"]:
            continue
        for t in mc.TERMS:
            v = r["verdict"][t]
            assert v["fit"] == r["stability"][t]["stable"] and v["kick"] == r["kick"][t]["stable"], (r["seed"], t)
            assert v["how"] == "fit and kick agree" or r.get("fine"), (r["seed"], t, v)
        assert r["pass"] == (r["verdict"]["settled"] == "stable")
    figs = json.loads(mc.FIGURES_JSON.read_text())
    assert figs[mc.VIEW][d["corner"]][d["supply"]]["mc_pass_seeds"] == d["pass_seeds"]


def test_flow_mc_extra_json(flow):
    """The reported row's draw (flow step mc_extra): exactly its seeds, every check passed, its
    counts (pass / undecided / fail) in figures.json equal to mc_extra.json's, every seed once."""
    ex = mc.extra_draw(SPEC)
    path = mc.OUT / "mc_extra.json"
    assert path.is_file(), f"{path} missing: run `make mc-extra` (or the flow test) first"
    d = json.loads(path.read_text())
    assert [r["seed"] for r in d["seeds"]] == list(range(ex["first"], ex["first"] + ex["seeds"]))
    assert d["checks_ok"] and d["draw"] == "extra"
    assert d["counts"] == mc.counts_of(d["seeds"], _run_crit(d)) and sum(d["counts"].values()) == ex["seeds"]
    figs = json.loads(mc.FIGURES_JSON.read_text())[d["view"]][d["corner"]][d["supply"]]
    assert {c: figs[f"{mc.EXTRA_ROW_ID}_{c}"] for c in mc.COUNTS} == d["counts"]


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
    """Only the spec's run (seed_base, criterion count) is the binding one (mc.json + mc_pass_seeds),
    only the reported row's draw the extra one (mc_extra.json + its counts); any other leaves
    figures.json alone."""
    base, n = CRIT["seed_base"], CRIT["seeds"]
    ex = mc.extra_draw(SPEC)
    assert mc.output_path(base, n, CRIT, ex, dev=False) == ("binding", mc.MC_JSON)
    assert mc.output_path(base, n, CRIT, ex, dev=True) == ("binding", mc.RUNS / "mc_dev.json")
    assert mc.output_path(ex["first"], ex["seeds"], CRIT, ex, dev=False) == ("extra", mc.OUT / "mc_extra.json")
    assert mc.output_path(ex["first"], ex["seeds"], CRIT, ex, dev=True) == ("extra", mc.RUNS / "mc_extra_dev.json")
    assert mc.output_path(ex["first"], ex["seeds"] - 1, CRIT, ex, dev=False)[0] is None
    assert mc.output_path(ex["first"] + 1, ex["seeds"], CRIT, ex, dev=False)[0] is None
    assert mc.output_path(base, n + 1, CRIT, ex, dev=False) == (None, mc.OUT / f"mc_{n + 1}.json")
    assert mc.output_path(base + 1, n, CRIT, ex, dev=False) == (None, mc.OUT / f"mc_{base + 1}-{base + n}.json")
    assert mc.output_path(base, 2, CRIT, ex, dev=True, out=True) == (None, mc.RUNS / "mc_2_dev.json")


def test_extra_draw_is_the_spec_rows():
    r = mc.row(SPEC, mc.EXTRA_ROW_ID)
    assert r["kind"] == "reported" and r["gate"] == "never" and "spec" not in r
    ex = mc.extra_draw(SPEC)
    assert ex == dict(first=20261217, seeds=80) and r["natural_max"] == ex["seeds"]
    assert tuple(r["counts"]) == mc.COUNTS


@pytest.mark.parametrize("mutate", [
    lambda r: r.pop("draw"), lambda r: r.__setitem__("draw", {"first": "x", "seeds": 80}),
    lambda r: r["draw"].pop("seeds"), lambda r: r.__setitem__("natural_max", 79),
    lambda r: r.__setitem__("counts", ["pass", "fail"]), lambda r: r["draw"].__setitem__("seeds", 0)])
def test_extra_draw_fails_closed(mutate):
    import copy
    spec = copy.deepcopy(SPEC)
    mutate(mc.row(spec, mc.EXTRA_ROW_ID))
    with pytest.raises(mc.MCError):
        mc.extra_draw(spec)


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
    # the kicks and the finer method (one worker: in this process)
    r = dict(seed=1, c1=3e-12, c2=0.8e-12, stability={t: dict(stable=True, rhp_poles=[], poles=[[17e6, -0.03]])
                                                        for t in mc.TERMS},
             kick={t: dict(stable=False, ring_Hz=17.5e6) for t in mc.TERMS})
    kw = dict(corner=corner, supply=supply, nom=nom, op=op, workers=1)
    with pytest.raises(Stop):
        mc.run_kicks([r], **kw)
    with pytest.raises(Stop):
        mc.run_fine([r], **kw)
    assert [x[0] for x in seen] == ["mc_seeds", "run_many", "mc_kick", "mc_fine"]
    for _, deck, allow in seen:
        assert allow is MP.ALLOW
        assert ".nodeset v(in)=1.15" in deck
    # the kick deck is the maps' kick bench, the seed's draw by setseed + mc_source; the finer
    # method's windows sit around the suspect (17 MHz: the fit's least damped pole, the kick's ring)
    assert "map_kick" in seen[2][1] and "setseed 1\nmc_source" in seen[2][1]
    assert "ac lin" in seen[3][1] and "setseed 1\nmc_source" in seen[3][1]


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


def test_stability_of_known_answer():
    """A series R-L with R = -60 ohm: open port (no loop) stable, into 50 ohm the loop has -10 ohm:
    a real right-half-plane pole at (60 - 50) / (2 pi L) = 26.5 MHz."""
    import stability as S
    f = np.logspace(math.log10(S.AC["FSTART"]), math.log10(S.AC["FSTOP"]), 6 * S.AC["NPD"] + 1)
    L = 60e-9
    z = -60.0 + 2j * np.pi * f * L
    v = mc.stability_of(f, z)
    assert v["open"]["stable"] and not v["50ohm"]["stable"]
    (p, _), = v["50ohm"]["rhp_poles"]
    assert p == pytest.approx(10.0 / (2 * math.pi * L), rel=1e-3)
    z = -40.0 + 2j * np.pi * f * L                                  # loop +10 ohm: stable
    v = mc.stability_of(f, z)
    assert v["open"]["stable"] is True and v["50ohm"]["stable"] is True


def test_stability_of_no_fit_is_no_verdict():
    """A fit that does not converge gives None (no verdict), never True."""
    f = np.logspace(4, 10, 181)
    z = np.random.default_rng(1).normal(size=f.size) * 1e3 + 1j * np.random.default_rng(2).normal(size=f.size)
    v = mc.stability_of(f, z)
    assert all(v[t]["stable"] is None and "error" in v[t] for t in mc.TERMS)


# ------------------------------------------------------------------------------ settled verdicts
def _seed(fit, kick, fine=None, solved=True):
    """A seed record with per-termination fit / kick (and finer) verdicts."""
    r = dict(seed=7, leq_nH=LT, rloss_ohm=0.0 if solved else 1.01 * RMAX,
             stability={t: dict(stable=fit[i]) for i, t in enumerate(mc.TERMS)},
             kick={t: dict(stable=kick[i]) for i, t in enumerate(mc.TERMS)})
    if fine is not None:
        r["fine"] = {t: dict(stable=fine[i], how="dense AC fit") for i, t in enumerate(mc.TERMS) if fine[i] is not None}
    mc.seed_verdict(r)
    return r


@pytest.mark.parametrize("fit,kick", [(True, False), (False, True), (None, True), (True, None), (None, None)])
def test_methods_that_part_leave_the_seed_undecided(fit, kick):
    """Fit stable / kick unstable and fit unstable / kick stable (and a method with no verdict): the
    termination is undecided, the seed is not a pass, and it is counted undecided."""
    r = _seed((True, fit), (True, kick))
    assert r["verdict"]["50ohm"]["settled"] is None and r["stable"] is None
    assert not mc.seed_passes(r, CRIT) and mc.seed_status(r, CRIT) == "undecided"
    assert mc.undecided_terms(r) == ["50ohm"]


@pytest.mark.parametrize("fit,kick,fine,status", [
    (True, False, True, "pass"), (True, False, False, "fail"),
    (False, True, True, "pass"), (False, True, False, "fail")])
def test_the_finer_method_settles_both_orders(fit, kick, fine, status):
    r = _seed((fit, True), (kick, True), fine=(fine, None))
    assert r["verdict"]["open"]["settled"] is fine and "dense AC fit" in r["verdict"]["open"]["how"]
    assert mc.seed_status(r, CRIT) == status


def test_agreement_needs_no_finer_method():
    assert mc.seed_status(_seed((True, True), (True, True)), CRIT) == "pass"
    r = _seed((True, False), (True, False))
    assert mc.seed_status(r, CRIT) == "fail" and r["verdict"]["50ohm"]["how"] == "fit and kick agree"
    assert not mc.undecided_terms(r)


def test_an_unstable_termination_outweighs_an_undecided_one():
    r = _seed((False, True), (False, False))         # open settled unstable, 50 ohm undecided
    assert r["stable"] is False and mc.seed_status(r, CRIT) == "fail"


def test_unsolved_seed_fails_whatever_its_port():
    assert mc.seed_status(_seed((True, True), (True, True), solved=False), CRIT) == "fail"
    assert mc.seed_status(_seed((True, True), (True, False), solved=False), CRIT) == "fail"


def test_counts_by_seed():
    recs = [_seed((True, True), (True, True)), _seed((True, True), (True, False)),
            _seed((True, False), (True, False)), _seed((True, True), (True, True), solved=False),
            _seed((True, True), (False, True), fine=(True, None))]
    assert mc.counts_of(recs, CRIT) == {"pass": 2, "undecided": 1, "fail": 2}


@pytest.mark.parametrize("frac,dead", [(0.99, True), (1.01, False), (math.nan, True)])
def test_kick_in_the_second_dc_state_gives_no_verdict(frac, dead):
    """A kick whose supply current is below IDD_STATE_FRACTION of the seed's operating point sat in
    the dead DC state: no verdict (the seed is then undecided, never a pass); so does a supply
    current that is not a number."""
    import maps as MP
    T = MP.KICK["TSTOP"]
    t = np.linspace(0, T, 20001)
    v = 1.1 + 1e-3 * np.exp(-t / (T / 30)) * np.sin(2 * np.pi * 50e6 * t)
    idd_op = 3.4
    idd = np.full_like(t, frac * MP.IDD_STATE_FRACTION * idd_op * 1e-3)
    k = mc.kick_record(t, v, idd, t, v, idd_op)
    for term in mc.TERMS:
        assert (k[term]["stable"] is None) is dead and (("error" in k[term]) is dead)
        if not dead:
            assert k[term]["stable"] is True


# ------------------------------------------------------------------------------ wrapped views
# On a wrapped view (an extraction or sch_par around the active cell) the second stability method is
# the voltage-driven bench's pole fit (tests/cases/mc_vdrive_wide.spice, the maps' twin solver), in the
# kick's slots: its record, its dead-state gate, its parser, the runs' allow list, the outputs per view.
def _tank(r_ohm: float):
    import stability as S
    f = np.logspace(math.log10(S.AC["FSTART"]), math.log10(S.AC["FSTOP"]), 6 * S.AC["NPD"] + 1)
    return f, r_ohm + 2j * np.pi * f * 60e-9


def test_twin_record_known_answer():
    """The series R-L of test_stability_of_known_answer read as the twin: open stable, into 50 ohm the
    real RHP pole at 26.5 MHz; method vdrive_fit, no ringing frequency."""
    f, z = _tank(-60.0)
    k = mc.twin_record(f, z, 3.4, 3.4)
    assert k["method"] == "vdrive_fit" and k["idd_mA"] == 3.4
    assert k["open"]["stable"] is True and k["50ohm"]["stable"] is False
    assert k["open"]["ring_Hz"] is None
    (p, _), = k["50ohm"]["rhp_poles"]
    assert p == pytest.approx(10.0 / (2 * math.pi * 60e-9), rel=1e-3)


@pytest.mark.parametrize("frac,dead", [(0.99, True), (1.01, False), (math.nan, True)])
def test_twin_in_the_second_dc_state_gives_no_verdict(frac, dead):
    """The twin's operating point below IDD_STATE_FRACTION of the seed's (or not a number): no verdict
    (the seed is then undecided, never a pass); just above it the fit's verdict stands."""
    import maps as MP
    f, z = _tank(-40.0)
    idd_op = 3.4
    k = mc.twin_record(f, z, frac * MP.IDD_STATE_FRACTION * idd_op, idd_op)
    for term in mc.TERMS:
        assert (k[term]["stable"] is None) is dead and ("error" in k[term]) is dead
        if not dead:
            assert k[term]["stable"] is True


class _FakeResult:
    def __init__(self, stdout: str, tables: dict):
        self.stdout, self.tables = stdout, tables

    def wrdata(self, name):
        return self.tables[name]


class _Tab:
    def __init__(self, f, z):
        self.c = {"frequency": f.astype(complex), "v(in)": z * 1e-3, "i(vsns)": np.full_like(z, 1e-3)}

    def col(self, k):
        return self.c[k]


@pytest.mark.parametrize("stdout,ok", [("IDD 0 3.4e-3 3.2e-3\n", True), ("", False),
                                       ("IDD 0 nan-ish 3.2e-3\n", False), ("IDD 1 3.4e-3 3.2e-3\n", False)])
def test_twin_parser_fails_closed(monkeypatch, stdout, ok):
    """mc_vdrive_wide's output: one `IDD <j>` line per seed; a missing, unparsable or misnumbered line
    fails closed (MCError), never a verdict."""
    f, z = _tank(-40.0)
    monkeypatch.setattr(mc.ngspice, "run", lambda *a, **k: _FakeResult(stdout, {"vw0.txt": _Tab(f, z)}))
    job = ("deck", Path("x"), 1, 3.4, ["vw0.txt"], ())
    if ok:
        (k,) = mc._twin_part(job)
        assert k["open"]["stable"] is True and k["idd_mA"] == pytest.approx(3.4)
    else:
        with pytest.raises(mc.MCError):
            mc._twin_part(job)


def test_twin_suspects_feed_the_finer_method():
    """A seed whose current-driven fit is stable (least damped pole 17 MHz) and whose twin sees a RHP
    pole at 40 MHz: the dense windows go round both."""
    r = dict(seed=1, stability={t: dict(stable=True, rhp_poles=[], poles=[[17e6, -0.03]]) for t in mc.TERMS},
             kick={"method": "vdrive_fit", "idd_mA": 3.4,
                   **{t: dict(stable=False, rhp_poles=[[40e6, 0.01]], poles=[[40e6, 0.01]], ring_Hz=None)
                      for t in mc.TERMS}})
    centres = [c for _, _, c in mc.fine_windows(r, list(mc.TERMS))]
    assert any(c == pytest.approx(17e6) for c in centres) and any(c == pytest.approx(40e6) for c in centres)


def test_output_paths_per_view():
    """Another view's flow outputs carry its name (mc_sch_par.json, mc_extra_sch_par.json, run folders
    mc_sch_par/); its flow inputs are its netlist and its maps; the schematic's are unchanged."""
    ex = mc.extra_draw(SPEC)
    base, n = CRIT["seed_base"], CRIT["seeds"]
    assert mc.output_path(base, n, CRIT, ex, dev=False, view="sch_par") == ("binding", mc.OUT / "mc_sch_par.json")
    assert mc.output_path(ex["first"], ex["seeds"], CRIT, ex, dev=False, view="sch_par") == \
        ("extra", mc.OUT / "mc_extra_sch_par.json")
    assert mc.output_path(base, n, CRIT, ex, dev=False) == ("binding", mc.MC_JSON)
    assert mc.flow_inputs("sch_par") == (mc.OUT / "gyrator_core.sch_par.spice", mc.OUT / "maps_sch_par.json")
    assert mc.flow_inputs() == (mc.D.NETLIST, mc.MAPS_JSON)
    assert mc.runs_of("sch_par") == mc.OUT / "mc_sch_par" and mc.runs_of() == mc.OUT / "mc"


def test_twin_header_swaps_the_solver_once():
    """The twin's deck header: the header's KLU line replaced by maps.TWIN_SOLVER; a header without
    exactly one solver line fails closed."""
    import maps as MP
    corner, supply = mc.condition(SPEC)
    h = mc.header(corner, supply, mismatch=True)
    t = MP.twin_header(h)
    assert mc.D.SOLVER_OPTION not in t.split("\n") and t.split("\n").count(MP.TWIN_SOLVER) == 1
    assert t.replace(MP.TWIN_SOLVER, mc.D.SOLVER_OPTION) == h
    for bad in (h.replace(mc.D.SOLVER_OPTION, ""), h + mc.D.SOLVER_OPTION + "\n"):
        with pytest.raises(ValueError):
            MP.twin_header(bad)


def test_wrapped_view_runs_the_twin_on_the_post_layout_allow_list(flow, monkeypatch):
    """On the flow's sch_par view (wrapped): every run tolerates maps.ALLOW_WARM, and the second
    method's run is the voltage-driven bench (VSNS, i(vsns) written) on the twin solver, the seed's draw
    by setseed + mc_source; the schematic keeps maps.ALLOW and the kick."""
    import maps as MP
    from pgflow import coreflow
    p = flow.get("parasitics")
    assert p is not None and p.returncode == 0, "the flow's sch_par view was not written"
    view = coreflow.SCH_PAR
    assert mc.wrapped(view) and not mc.wrapped(None)
    assert mc.allow_of(view) is MP.ALLOW_WARM and mc.allow_of(None) is MP.ALLOW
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
    r = dict(seed=1, c1=3e-12, c2=0.8e-12, stability={t: dict(stable=True, rhp_poles=[], poles=[[17e6, -0.03]])
                                                        for t in mc.TERMS})
    kw = dict(corner=corner, supply=supply, nom=nom, op=op, workers=1, netlist=view)
    with pytest.raises(Stop):
        mc.run_seeds([1], f0=B.f0_hz(SPEC), crit=CRIT, tag="t", **kw)
    with pytest.raises(Stop):
        mc.run_vdrive_fits([r], **kw)
    r["kick"] = {"method": "vdrive_fit", **{t: dict(stable=False, rhp_poles=[[40e6, 0.01]], poles=[[40e6, 0.01]],
                                                    ring_Hz=None) for t in mc.TERMS}}
    with pytest.raises(Stop):
        mc.run_fine([r], **kw)
    assert [x[0] for x in seen] == ["mc_seeds", "mc_vdrive_wide", "mc_fine"]
    for _, deck, allow in seen:
        assert allow is MP.ALLOW_WARM and ".nodeset v(in)=1.15" in deck
    twin = seen[1][1]
    assert "mc_vdrive_wide" in twin and "VSNS p in" in twin and "i(vsns)" in twin
    assert "setseed 1\nmc_source" in twin and MP.TWIN_SOLVER in twin.split("\n")
    assert mc.D.SOLVER_OPTION not in twin.split("\n")
