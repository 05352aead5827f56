"""pgflow.spec: every limit of every row, generated from the spec itself, and the inventory.

For each minimum / maximum / equals limit: a figure just past the limit at any one
binding condition fails the row (and is reported as the worst case, at that place);
the limit itself and a figure just inside pass.  NaN, null, an impossible count, a missing
figures file and a failing sign-off row make the CLI exit non-zero; performance misses and
unbuilt items do not, until --release or `released: true`.

Most row tests run on BUILT_SPEC: the real spec with a stand-in proof for every item and
PASSED, results where each proof passed, so that the rows are judged on their figures; the
inventory tests use the real spec and its real proofs.
"""
from __future__ import annotations

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from pgflow import spec as S

REPO = Path(__file__).resolve().parent.parent
SPEC_PATH = REPO / "spec" / "gyrator_core.yaml"
REAL_SPEC = S.load_spec(SPEC_PATH)


def _built_dict() -> dict:
    """The real spec with a stand-in proof for every first-release item."""
    data = yaml.safe_load(SPEC_PATH.read_text())
    for it in data["inventory"]:
        if it["release"] == "first":
            it["proof"] = [f"tests/test_standin.py::test_{it['id']}"]
    return data


BUILT_DICT = _built_dict()
SPEC = S.spec_from_dict(BUILT_DICT, SPEC_PATH)
PASSED = {p: "passed" for it in SPEC.inventory for p in it.proof}


# ---------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------
def _good_value(spec: S.Spec, key: str):
    """A figure that meets every limited row reading this key (away from the limits)."""
    rows = [r for r in spec.rows if r.key == key]
    if any(r.type == "boolean" for r in rows):
        eq = {r.equals for r in rows if r.equals is not None}
        assert len(eq) == 1, f"rows reading {key} disagree on the boolean"
        return eq.pop()
    los = [r.minimum for r in rows if r.minimum is not None]
    his = [r.maximum for r in rows if r.maximum is not None]
    lo = max(los) if los else None
    hi = min(his) if his else None
    count = any(r.type == "count" for r in rows)
    if lo is not None and hi is not None:
        assert lo <= hi, f"rows reading {key} cannot all be met"
        return int(lo) if count else (lo + hi) / 2
    if lo is not None:
        return int(lo) + 1 if count else lo + (0.5 * abs(lo) or 1.0)
    if hi is not None:
        return int(hi) if count else hi - (0.5 * abs(hi) or 1.0)
    target = next((r.target for r in rows if isinstance(r.target, dict)), {})
    return target.get("typical", 1.0)


def good_figures(spec: S.Spec = SPEC) -> dict:
    """Every figure the spec names, at every view x corner x supply, all passing."""
    figs: dict = {}
    cond_keys = sorted({r.key for r in spec.rows if r.scope == "condition"})
    for view in S.VIEWS:
        for corner in S.CORNERS:
            for supply in S.SUPPLIES:
                figs.setdefault(view, {}).setdefault(corner, {})[supply] = {
                    k: _good_value(spec, k) for k in cond_keys}
    figs["signoff"] = {r.key: _good_value(spec, r.key) for r in spec.rows if r.scope == "signoff"}
    for r in spec.rows:
        if r.scope == "layout":
            figs[r.key] = _good_value(spec, r.key)
    return figs


def place(figs: dict, row: S.Row, cond: tuple[str, str, str] | None, value) -> dict:
    f = copy.deepcopy(figs)
    if row.scope == "condition":
        v, c, s = cond
        f[v][c][s][row.key] = value
    elif row.scope == "signoff":
        f["signoff"][row.key] = value
    else:
        f[row.key] = value
    return f


def conditions_of(row: S.Row) -> list:
    return row.binding_conditions() if row.scope == "condition" else [None]


def where_of(row: S.Row, cond) -> str:
    if row.scope == "condition":
        return S.where_text(*cond)
    return "signoff" if row.scope == "signoff" else "layout"


def _eps(limit: float) -> float:
    return 1e-6 * max(1.0, abs(limit))


def limit_cases():
    """(row id, side, past value, inside values) for every limit of every limited row."""
    cases = []
    for r in SPEC.rows:
        if r.type == "boolean":
            cases.append((r.id, "equals", (not r.equals), [r.equals]))
            continue
        if r.minimum is not None:
            if r.type == "count":   # inside: the limit and one more, where a count can be one more
                more = [int(r.minimum) + 1] if r.natural_max is None or r.minimum < r.natural_max else []
                cases.append((r.id, "minimum", int(r.minimum) - 1, [int(r.minimum), *more]))
            else:
                e = _eps(r.minimum)
                cases.append((r.id, "minimum", r.minimum - e, [r.minimum, r.minimum + e]))
        if r.maximum is not None:
            if r.type == "count":   # inside: the limit and one less, where a count can be one less
                less = [int(r.maximum) - 1] if r.maximum > 0 else []
                cases.append((r.id, "maximum", int(r.maximum) + 1, [int(r.maximum), *less]))
            else:
                e = _eps(r.maximum)
                cases.append((r.id, "maximum", r.maximum + e, [r.maximum, r.maximum - e]))
    return cases


LIMIT_CASES = limit_cases()


def run_cli(*args, cwd=REPO):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "pgflow.spec", *map(str, args)], cwd=cwd,
                          env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def built_cli(tmp_path: Path, figures: Path, *extra, data: dict | None = None, results=PASSED):
    """The CLI on BUILT_SPEC (or `data`) with `results` as the recorded test results."""
    sp = tmp_path / "built_spec.yaml"
    sp.write_text(yaml.safe_dump(BUILT_DICT if data is None else data, sort_keys=False))
    rp = tmp_path / "test_results.json"
    rp.write_text(json.dumps({"outcomes": results}))
    return run_cli(sp, figures, "--results", rp, *extra)


def ev(figs, spec=None, **kw):
    """evaluate() on BUILT_SPEC with every proof passed unless told otherwise."""
    kw.setdefault("test_results", PASSED)
    return S.evaluate(SPEC if spec is None else spec, figs, **kw)


def write_figures(tmp_path: Path, figs) -> Path:
    p = tmp_path / "figures.json"
    p.write_text(json.dumps(figs) if not isinstance(figs, str) else figs)
    return p


# ---------------------------------------------------------------------------------------
# the spec itself
# ---------------------------------------------------------------------------------------
def test_spec_loads_and_every_limit_is_covered():
    limited = [r for r in SPEC.rows if r.has_limit]
    assert limited, "spec has no limited rows"
    covered = {c[0] for c in LIMIT_CASES}
    assert covered == {r.id for r in limited}
    sides = sum((r.minimum is not None) + (r.maximum is not None) + (r.equals is not None) for r in limited)
    assert len(LIMIT_CASES) == sides


def test_good_figures_meet_every_row():
    rep = ev(good_figures())
    assert rep.unmet == [], [r.row.id for r in rep.unmet]
    assert all(r.met for r in rep.stretch)
    assert rep.nonfinite == []
    assert rep.exit_code() == S.EXIT_OK
    # with every figure present the release gate passes too
    assert ev(good_figures(), release=True).exit_code() == S.EXIT_OK


# ---------------------------------------------------------------------------------------
# every limit: just past fails, just inside passes, at every binding condition
# ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("row_id,side,past,inside", LIMIT_CASES,
                         ids=[f"{c[0]}-{c[1]}" for c in LIMIT_CASES])
def test_limit_just_past_fails_just_inside_passes(row_id, side, past, inside):
    row = SPEC.row(row_id)
    base = good_figures()
    for cond in conditions_of(row):
        rep = ev(place(base, row, cond, past))
        res = rep.result(row_id)
        assert res.status == "unmet", f"{row_id}={past!r} at {cond} should fail {side}"
        assert res.worst is not None and res.worst.where == where_of(row, cond)
        assert res.worst.value == past
        # only rows reading the same figure move
        others = [r.row.id for r in rep.results
                  if r.row.kind != "reported" and not r.met and r.row.key != row.key]
        assert others == []
        if row.kind == "binding":
            assert row_id in [r.row.id for r in rep.unmet]
        else:
            assert row_id not in [r.row.id for r in rep.unmet]
        for ok in inside:
            res = ev(place(base, row, cond, ok)).result(row_id)
            assert res.status == "met", f"{row_id}={ok!r} at {cond} should pass {side}"


REPORTED_CASES = [c for c in LIMIT_CASES if SPEC.row(c[0]).scope == "condition"]


@pytest.mark.parametrize("row_id,side,past,inside", REPORTED_CASES,
                         ids=[f"{c[0]}-{c[1]}" for c in REPORTED_CASES])
def test_reported_corners_and_views_never_bind(row_id, side, past, inside):
    """A miss at a reported corner (ll, hh) or in a reported view (schematic) never binds."""
    row = SPEC.row(row_id)
    figs = good_figures()
    for v in row.views_binding + row.views_reported:
        for c in row.corners_reported:
            for s in row.supplies:
                figs = place(figs, row, (v, c, s), past)
    for v in row.views_reported:
        for c in row.corners_binding:
            for s in row.supplies:
                figs = place(figs, row, (v, c, s), past)
    for v in row.views_binding:                 # supplies the row does not bind at
        for c in row.corners_binding:
            for s in set(S.SUPPLIES) - set(row.supplies):
                figs = place(figs, row, (v, c, s), past)
    assert row.corners_reported or row.views_reported
    assert ev(figs).result(row_id).met


def test_worst_case_direction():
    row = SPEC.row("srf_GHz")                   # minimum limit: the smallest figure
    assert row.minimum is not None and row.maximum is None
    figs = good_figures()
    conds = row.binding_conditions()
    for i, cond in enumerate(conds):
        figs = place(figs, row, cond, 5.0 + i)
    res = ev(figs).result("srf_GHz")
    assert res.worst.value == 5.0 and res.worst.where == S.where_text(*conds[0])
    row = SPEC.row("idd_mA")                    # maximum limit: the largest figure
    assert row.maximum is not None and row.minimum is None
    figs = good_figures()
    for i, cond in enumerate(row.binding_conditions()):
        figs = place(figs, row, cond, 1.0 + 0.1 * i)
    res = ev(figs).result("idd_mA")
    assert res.met and res.worst.where == S.where_text(*row.binding_conditions()[-1])


# ---------------------------------------------------------------------------------------
# NaN, null, missing figures
# ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None], ids=["nan", "inf", "null"])
def test_nonfinite_figure_fails_row_and_cli(tmp_path, bad):
    row = SPEC.row("idd_mA")
    cond = row.binding_conditions()[0]
    figs = place(good_figures(), row, cond, bad)
    rep = ev(figs)
    assert rep.result("idd_mA").status == "unmet"
    assert rep.nonfinite and rep.exit_code() != 0
    p = write_figures(tmp_path, figs)            # json.dumps writes NaN / Infinity / null
    r = built_cli(tmp_path, p)
    assert r.returncode == S.EXIT_INPUT, r.stdout + r.stderr
    assert "non-finite" in r.stdout


def test_nan_in_a_reported_view_still_fails_cli(tmp_path):
    figs = good_figures()
    figs["schematic"]["ll"]["1.62"]["leq_100M_nH"] = float("nan")
    r = built_cli(tmp_path, write_figures(tmp_path, figs))
    assert r.returncode != 0


def test_nan_signoff_count_fails(tmp_path):
    figs = good_figures()
    figs["signoff"]["drc_magic"] = float("nan")
    r = built_cli(tmp_path, write_figures(tmp_path, figs))
    assert r.returncode != 0


def test_missing_figures_file_fails(tmp_path):
    r = built_cli(tmp_path, tmp_path / "nope" / "figures.json")
    assert r.returncode == S.EXIT_INPUT
    assert "missing" in r.stderr
    with pytest.raises(S.FiguresError):
        S.load_figures(tmp_path / "nope.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"pex_rc": {"TT": {}}}',
                                  '{"pex_rc": {"tt": {"1.80": {}}}}', '{"pex_rc": {"tt": {"1.8": {"idd_mA": "3"}}}}',
                                  '{"signoff": {"lvs": "yes"}}', ""],
                         ids=["garbage", "list", "bad-corner", "bad-supply", "string-figure",
                              "string-signoff", "empty"])
def test_unparsable_or_malformed_figures_fail(tmp_path, text):
    r = built_cli(tmp_path, write_figures(tmp_path, text))
    assert r.returncode == S.EXIT_INPUT, r.stdout + r.stderr


def test_missing_binding_figure_keeps_row_on_list():
    row = SPEC.row("idd_mA")
    figs = good_figures()
    v, c, s = row.binding_conditions()[-1]
    del figs[v][c][s][row.key]
    res = ev(figs).result("idd_mA")
    assert res.status == "unmet" and res.missing == [S.where_text(v, c, s)]


def test_rows_whose_condition_is_not_built_are_not_met():
    """With the real inventory (banks not built) every row needing them reads "not yet measured
    at its condition" whatever its figure, and the binding view's figure (R+C) is printed first."""
    figs = good_figures()
    rep = S.evaluate(REAL_SPEC, figs, test_results=None)
    needing = [r for r in REAL_SPEC.rows if r.needs and r.kind == "binding" and r.scope == "condition"]
    assert {"srf_GHz", "idd_mA", "leq_min_nH", "mc_yield", "port_stable"} <= {r.id for r in needing}
    for r in needing:
        res = rep.result(r.id)
        assert res.status == "needs" and not res.met, r.id
        text = res.describe()
        assert text.startswith("not yet measured at its condition (needs: "), text
        assert "; pex_rc: worst " in text, text
        assert r.id in [u.row.id for u in rep.unmet]
    assert rep.exit_code() == S.EXIT_OK
    assert S.evaluate(REAL_SPEC, figs, release=True).exit_code() == S.EXIT_GATE
    # the binding view's figure is the worst one, where it was taken
    row = REAL_SPEC.row("srf_GHz")
    cond = row.binding_conditions()[1]
    text = S.evaluate(REAL_SPEC, place(figs, row, cond, 0.57)).result("srf_GHz").describe()
    assert f"pex_rc: worst 0.57 GHz at {S.where_text(*cond)}, within the limit at 5 of 6" in text, text
    # no figure at all: still not yet measured, and every view says so
    for v in S.VIEWS:
        for c in S.CORNERS:
            for s in S.SUPPLIES:
                figs[v][c][s].pop("srf_GHz")
    text = S.evaluate(REAL_SPEC, figs).result("srf_GHz").describe()
    assert text.startswith("not yet measured at its condition") and "worst" not in text, text
    assert "; pex_rc: not measured; sch_par: not measured; pex_c: not measured; schematic: not measured" \
        in text, text
    # a sign-off figure taken before its condition is built is printed beside, as before; garbled, it
    # is not
    for r in [r for r in REAL_SPEC.rows if r.scope == "signoff"]:
        res = rep.result(r.id)
        assert res.status == "needs"
        want = "true" if r.type == "boolean" else "0 count"
        assert res.describe().endswith(f"; fixed-code figure: worst {want} at signoff"), res.describe()
        bad = copy.deepcopy(good_figures())
        bad["signoff"][r.key] = None
        assert "fixed-code" not in S.evaluate(REAL_SPEC, bad).result(r.id).describe()


def test_needs_built_then_the_figure_binds():
    row = SPEC.row("srf_GHz")
    assert row.needs
    res = ev(place(good_figures(), row, row.binding_conditions()[0], 0.99)).result("srf_GHz")
    assert res.status == "unmet"
    missing_proof = {k: v for k, v in PASSED.items() if not k.endswith(f"test_{row.needs[0]}")}
    res = ev(good_figures(), test_results=missing_proof).result("srf_GHz")
    assert res.status == "needs" and res.unbuilt_needs == (row.needs[0],)


# ---------------------------------------------------------------------------------------
# counts: negative or above the natural bound is impossible
# ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("row_id,value,ok", [
    ("mc_yield", 41, False), ("mc_yield", 40, True), ("mc_yield", -1, False), ("mc_yield", 0, True),
    ("drc_magic", -1, False), ("drc_klayout", -1, False), ("drc_klayout", 0, True),
], ids=["seeds-41-of-40", "seeds-40", "seeds-negative", "seeds-0", "magic-negative",
        "klayout-negative", "klayout-0"])
def test_impossible_counts_fail(tmp_path, row_id, value, ok):
    row = SPEC.row(row_id)
    conds = row.binding_conditions() if row.scope == "condition" else [None]
    figs = place(good_figures(), row, conds[0], value)
    rep = ev(figs)
    assert (rep.impossible == []) == ok, rep.impossible
    r = built_cli(tmp_path, write_figures(tmp_path, figs))
    if ok:
        assert "impossible figure" not in r.stdout and r.returncode != S.EXIT_INPUT
    else:
        assert r.returncode == S.EXIT_INPUT and "impossible figure" in r.stdout, r.stdout


# ---------------------------------------------------------------------------------------
# the inventory: built only when its proof tests passed
# ---------------------------------------------------------------------------------------
REAL_PROOFS = {p: "passed" for it in REAL_SPEC.inventory for p in it.proof}


def test_every_item_of_the_brief_is_on_the_list_until_proven():
    rep = S.evaluate(REAL_SPEC, good_figures(), test_results=None)
    first = [i for i in REAL_SPEC.inventory if i.release == "first"]
    assert len(rep.unbuilt) == len(first)
    assert all(("no proof yet" if not i.item.proof else "proof not run") in i.why for i in rep.unbuilt)
    text = S.format_list(rep)
    for it in REAL_SPEC.inventory:
        assert f"- {it.id}: " in text
    assert text.index(S.UNMET_TITLE) < text.index(S.UNBUILT_TITLE) < text.index(S.NEXT_TITLE)
    nxt = text.split(S.NEXT_TITLE)[1]
    assert {"varactor_tuning", "negative_capacitance_converter", "four_transistor_peer"} <= \
        {ln.split(":")[0].strip(" -") for ln in nxt.splitlines() if ln.startswith("  - ")}


def test_removing_a_built_blocks_proof_puts_it_back_on_the_list():
    rep = S.evaluate(REAL_SPEC, good_figures(), test_results=REAL_PROOFS)
    built = [i.item for i in rep.items if i.built]
    assert built and all(it.proof for it in built)
    assert {i.item.id for i in rep.unbuilt} == {it.id for it in REAL_SPEC.inventory
                                                if it.release == "first" and not it.proof}
    for it in built:
        for p in it.proof:
            gone = {k: v for k, v in REAL_PROOFS.items() if k != p}         # the proof did not run
            r = S.evaluate(REAL_SPEC, good_figures(), test_results=gone)
            back = [i for i in r.unbuilt if i.item.id == it.id]
            assert back and "proof not run" in back[0].why, it.id
            failed = dict(REAL_PROOFS, **{p: "failed"})                      # the proof failed
            back = [i for i in S.evaluate(REAL_SPEC, good_figures(), test_results=failed).unbuilt
                    if i.item.id == it.id]
            assert back and "proof failed" in back[0].why, it.id
        data = yaml.safe_load(SPEC_PATH.read_text())                          # the proof removed
        next(d for d in data["inventory"] if d["id"] == it.id)["proof"] = []
        r = S.evaluate(S.spec_from_dict(data), good_figures(), test_results=REAL_PROOFS)
        assert it.id in [i.item.id for i in r.unbuilt]


def test_a_parametrised_proof_needs_every_case_passed():
    it = S.Item("x", "b", "thing", "first", ("tests/test_a.py::test_b",))
    assert S.proof_of(it, {"tests/test_a.py::test_b[1]": "passed", "tests/test_a.py::test_b[2]": "passed"}).built
    assert not S.proof_of(it, {"tests/test_a.py::test_b[1]": "passed",
                               "tests/test_a.py::test_b[2]": "skipped"}).built
    assert not S.proof_of(it, {"tests/test_a.py::test_bc": "passed"}).built   # another test
    assert not S.proof_of(it, {}).built and not S.proof_of(it, None).built


def test_unbuilt_items_gate_the_release(tmp_path):
    p = write_figures(tmp_path, good_figures())
    some_missing = {k: v for k, v in PASSED.items() if not k.endswith("test_lef")}
    r = built_cli(tmp_path, p, results=some_missing)
    assert r.returncode == 0 and "- lef: " in r.stdout.split(S.NEXT_TITLE)[0], r.stdout
    r = built_cli(tmp_path, p, "--release", results=some_missing)
    assert r.returncode == S.EXIT_GATE and "not built (release): lef" in r.stdout, r.stdout
    assert built_cli(tmp_path, p, "--release").returncode == S.EXIT_OK


@pytest.mark.parametrize("text", ["{bad", "[]", '{"outcomes": {"t": "maybe"}}', '{"outcomes": []}'],
                         ids=["garbage", "list", "bad-outcome", "outcomes-list"])
def test_malformed_results_fail(tmp_path, text):
    rp = tmp_path / "r.json"
    rp.write_text(text)
    with pytest.raises(S.ResultsError):
        S.load_results(rp)
    r = run_cli(SPEC_PATH, write_figures(tmp_path, good_figures()), "--results", rp)
    assert r.returncode == S.EXIT_INPUT


def test_named_results_file_missing_fails(tmp_path):
    r = run_cli(SPEC_PATH, write_figures(tmp_path, good_figures()), "--results", tmp_path / "none.json")
    assert r.returncode == S.EXIT_INPUT and "missing" in r.stderr


# ---------------------------------------------------------------------------------------
# gating
# ---------------------------------------------------------------------------------------
SIGNOFF_ROWS = [r for r in SPEC.rows if r.scope == "signoff"]


@pytest.mark.parametrize("row_id", [r.id for r in SIGNOFF_ROWS])
def test_failing_signoff_row_fails_cli(tmp_path, row_id):
    row = SPEC.row(row_id)
    assert row.gate == "now"
    bad = (not row.equals) if row.type == "boolean" else int(row.maximum) + 1
    r = built_cli(tmp_path, write_figures(tmp_path, place(good_figures(), row, None, bad)))
    assert r.returncode == S.EXIT_GATE, r.stdout + r.stderr
    assert f"- {row_id}:" in r.stdout


@pytest.mark.parametrize("row_id", [r.id for r in SIGNOFF_ROWS])
def test_missing_signoff_figure_fails_cli(tmp_path, row_id):
    figs = good_figures()
    del figs["signoff"][SPEC.row(row_id).key]
    r = built_cli(tmp_path, write_figures(tmp_path, figs))
    assert r.returncode == S.EXIT_GATE


def test_performance_miss_is_listed_but_passes_before_release(tmp_path):
    row = SPEC.row("idd_mA")
    assert row.gate == "release"
    figs = place(good_figures(), row, row.binding_conditions()[0], row.maximum * 2)
    p = write_figures(tmp_path, figs)
    r = built_cli(tmp_path, p)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.count(S.UNMET_TITLE) == 1
    unmet_block = r.stdout.split(S.STRETCH_TITLE)[0]
    assert "- idd_mA:" in unmet_block and "brief: " in unmet_block
    r = built_cli(tmp_path, p, "--release")
    assert r.returncode == S.EXIT_GATE
    # released: true in the spec has the same effect as --release
    data = _built_dict()
    data["released"] = True
    r = built_cli(tmp_path, p, data=data)
    assert r.returncode == S.EXIT_GATE


def test_stretch_miss_gates_nothing(tmp_path):
    stretch = [r for r in SPEC.rows if r.kind == "stretch"]
    assert stretch
    figs = good_figures()
    for row in stretch:
        if row.scope == "layout":
            figs[row.key] = row.maximum * 10
        elif row.key == "p5pct_dBm":
            for cond in row.binding_conditions():
                figs = place(figs, row, cond, row.minimum - 20)
    rep = ev(figs, release=True)
    assert all(not rep.result(r.id).met for r in stretch if r.key != "srf_GHz")
    assert rep.unmet == [] and rep.exit_code() == S.EXIT_OK


def test_output_layout_and_datasheet(tmp_path):
    p = write_figures(tmp_path, good_figures())
    r = built_cli(tmp_path, p)
    assert r.returncode == 0, r.stderr
    out = r.stdout
    assert out.count(S.UNMET_TITLE) == 1 and out.count(S.STRETCH_TITLE) == 1
    assert out.index(S.UNMET_TITLE) < out.index(S.STRETCH_TITLE)
    ds = (tmp_path / "datasheet.md").read_text()
    for view in SPEC.views_binding + SPEC.views_reported:
        assert f"## View: {view}" in ds
    assert "| Min | Typ | Max |" in ds and "Pass" in ds and "Fail" not in ds
    # every row appears in the datasheet
    for row in SPEC.rows:
        assert f"| {row.id} |" in ds
    # a miss shows as Fail
    row = SPEC.row("srf_GHz")
    write_figures(tmp_path, place(good_figures(), row, row.binding_conditions()[0], 0.5))
    built_cli(tmp_path, p)
    assert "| Fail |" in (tmp_path / "datasheet.md").read_text()


def test_terminal_summary_text(tmp_path):
    text = S.unmet_summary(SPEC_PATH, tmp_path / "figures.json")
    assert "figures are missing" in text and S.UNBUILT_TITLE in text
    p = write_figures(tmp_path, good_figures())
    text = S.unmet_summary(SPEC_PATH, p, test_results=REAL_PROOFS)
    assert S.LIST_TITLE in text and S.UNMET_TITLE in text and S.UNBUILT_TITLE in text
    assert "- lef: " in text and "- srf_GHz: not yet measured at its condition" in text
    sp = tmp_path / "built.yaml"
    sp.write_text(yaml.safe_dump(BUILT_DICT))
    text = S.unmet_summary(sp, p, test_results=PASSED)
    assert text.count("(none") == 2, text


# ---------------------------------------------------------------------------------------
# the spec schema is enforced
# ---------------------------------------------------------------------------------------
def _mutated(fn):
    data = yaml.safe_load(SPEC_PATH.read_text())
    fn(data)
    return data


@pytest.mark.parametrize("mutate", [
    lambda d: d["electrical_parameters"].append(dict(d["electrical_parameters"][0])),  # duplicate id
    lambda d: d["electrical_parameters"][0].pop("spec"),                                # binding, no limit
    lambda d: d["electrical_parameters"][0].update(gate="sometimes"),
    lambda d: d["electrical_parameters"][0].update(gate="never"),                       # binding must gate
    lambda d: d["electrical_parameters"][0].update(kind="optional"),
    lambda d: d["electrical_parameters"][0].update(spec={"minimum": 5, "maximum": 1}),
    lambda d: d["electrical_parameters"][0].update(spec={"minimum": float("nan")}),
    lambda d: d["electrical_parameters"][0].update(supplies=["1.8", "1.5"]),
    lambda d: d["electrical_parameters"][0].pop("brief"),
    lambda d: d["electrical_parameters"][0].update(changed_from_brief="a written reason"),
    lambda d: d["electrical_parameters"][0].update(needs=["banks"]),                    # not an item
    lambda d: d["inventory"].append(dict(d["inventory"][0])),                           # duplicate item
    lambda d: d["inventory"][0].update(release="someday"),
    lambda d: d["inventory"][0].update(proof=["test_hand_analysis"]),                   # not a node id
    lambda d: d["inventory"][-1].update(proof=["tests/test_x.py::test_y"]),             # next release
    lambda d: d.pop("inventory"),
    lambda d: d["electrical_parameters"][7].update(natural_max=37),                     # below minimum
    lambda d: d["electrical_parameters"][0].update(natural_max=40),                     # not a count
    lambda d: d["conditions"]["extraction"].pop("ss"),
    lambda d: d["signoff"][0].update(spec={"maximum": 0.5}),                            # count limit
    lambda d: d["signoff"][2].update(spec={"maximum": 1}),                              # boolean row
    lambda d: d.update(released="yes"),
], ids=["dup-id", "no-limit", "bad-gate", "binding-never", "bad-kind", "min>max", "nan-limit",
        "bad-supply", "no-brief", "changed-from-brief", "needs-unknown-item", "dup-item",
        "bad-release", "bad-proof", "next-release-proof", "no-inventory", "natural-max-below-limit",
        "natural-max-on-real", "no-extraction", "fractional-count",
        "boolean-with-max", "released-not-bool"])
def test_bad_spec_is_rejected(tmp_path, mutate):
    data = _mutated(mutate)
    with pytest.raises(S.SpecError):
        S.spec_from_dict(data)
    sp = tmp_path / "bad.yaml"
    sp.write_text(yaml.safe_dump(data))
    p = write_figures(tmp_path, good_figures())
    assert run_cli(sp, p).returncode == S.EXIT_INPUT


def test_missing_spec_file_fails(tmp_path):
    p = write_figures(tmp_path, good_figures())
    assert run_cli(tmp_path / "nospec.yaml", p).returncode == S.EXIT_INPUT


# ---------------------------------------------------------------------------------------
# rows not yet measurable at their condition: the schematic's figure beside, no gate before release
# ---------------------------------------------------------------------------------------
def test_needs_row_prints_the_schematic_figure_at_continuous_codes_beside():
    """Until the layout and the banks exist a row reads "not yet measured at its condition" and
    the schematic view's worst figure (continuous codes, figures.json meta.codes) is printed
    beside it, with how many of its conditions are within the limit."""
    row = REAL_SPEC.row("leq_shift_c2_pct")
    figs = good_figures()
    for v in ("pex_rc", "pex_c"):
        del figs[v]
    figs["meta"] = {"codes": {"schematic": "continuous"}}
    figs = place(figs, row, ("schematic", "ss", "1.62"), 10.5)        # just past 10 %
    figs = place(figs, row, ("schematic", "ff", "1.8"), 9.99)         # just inside
    res = S.evaluate(REAL_SPEC, figs).result(row.id)
    assert res.status == "needs" and not res.met
    text = res.describe()
    assert "fixed-code figure" not in text, text
    assert "schematic at continuous codes: worst 10.5 % at schematic/ss/1.62V, within the limit " \
           "at 5 of 6 conditions" in text, text
    # min for max: a minimum row takes the smallest schematic figure
    row = REAL_SPEC.row("srf_GHz")
    figs = place(figs, row, ("schematic", "tt", "1.62"), 0.97)
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    assert "worst 0.97 GHz at schematic/tt/1.62V, within the limit at 5 of 6" in text, text
    # a schematic condition not measured is said so
    del figs["schematic"]["ff"]["1.8"]["srf_GHz"]
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    assert "within the limit at 4 of 6 conditions (1 not measured)" in text, text


def test_signoff_row_waiting_for_the_layout_gates_only_at_the_release():
    """The sign-off rows need the redesigned core's layout: with no layout they are on the list
    (not measured), exit 0 before the release and exit 1 with --release; once the layout item is
    built a missing or failing sign-off figure gates now."""
    figs = good_figures()
    del figs["signoff"]
    rep = S.evaluate(REAL_SPEC, figs, test_results=None)
    lvs = rep.result("lvs")
    assert lvs.status == "needs" and lvs.unbuilt_needs == ("core_layout",)
    assert "lvs" in [r.row.id for r in rep.unmet]
    assert rep.exit_code() == S.EXIT_OK
    assert S.evaluate(REAL_SPEC, figs, release=True).exit_code() == S.EXIT_GATE
    # built (SPEC: every item has a passed stand-in proof): a missing sign-off figure gates now
    rep = ev(figs)
    assert rep.result("lvs").status == "missing" and rep.exit_code() == S.EXIT_GATE
    rep = ev(place(good_figures(), SPEC.row("drc_magic"), None, 1))
    assert rep.result("drc_magic").status == "unmet" and rep.exit_code() == S.EXIT_GATE


# ---------------------------------------------------------------------------------------
# the binding view first: the R+C figure, or 'not reached' with the best figure and its code;
# then sch_par, pex_c and the schematic
# ---------------------------------------------------------------------------------------
def _rec(**kw) -> dict:
    """A well-formed record of a target out of reach (as sim/gyrator_core/maps.py writes it)."""
    rec = dict(goal="rloss0", what="Rloss 0 at 60 nH", target=0.0, best=35.3, unit="ohm",
               at="band 2, trim +80 uA, C1 4.96 pF, C2 60 fF")
    rec.update(kw)
    return rec


def put_record(figs: dict, key: str, cond: tuple[str, str, str], rec) -> dict:
    f = copy.deepcopy(figs)
    v, c, s = cond
    f[v][c][s].setdefault(S.UNREACHED, {})[key] = rec
    return f


VIEW_ORDER = ("pex_rc", "sch_par", "pex_c", "schematic")
NEEDS_ROWS = [r for r in REAL_SPEC.rows if r.scope == "condition" and r.kind == "binding" and r.needs]


def _first_view(text: str) -> str:
    """The first view's part of a line of the list (up to the next view's '; <view>')."""
    start = text.index("; ") + 2
    ends = [text.find(f"; {v}", start) for v in VIEW_ORDER]
    ends = [e for e in ends if e >= 0]
    return text[start:min(ends)] if ends else text[start:]


def _positions(text: str) -> list[int]:
    return [text.index(f"; {v}") for v in VIEW_ORDER]


def test_view_order_pex_rc_sch_par_pex_c_schematic():
    """Every binding row waiting for its condition prints all four views, the binding R+C one first,
    in the same order whatever order the spec lists its reported views in; the datasheet too."""
    assert S.VIEWS == VIEW_ORDER
    figs = good_figures()
    rep = S.evaluate(REAL_SPEC, figs)
    assert NEEDS_ROWS
    for r in NEEDS_ROWS:
        text = rep.result(r.id).describe()
        pos = _positions(text)
        assert pos == sorted(pos), (r.id, text)
    data = yaml.safe_load(SPEC_PATH.read_text())
    assert data["conditions"]["views"]["reported"] == ["sch_par", "pex_c", "schematic"]
    data["conditions"]["views"]["reported"] = ["schematic", "pex_c", "sch_par"]      # listed backwards
    rev = S.spec_from_dict(data)
    for r in NEEDS_ROWS:
        text = S.evaluate(rev, figs).result(r.id).describe()
        pos = _positions(text)
        assert pos == sorted(pos), (r.id, text)
    for spec in (REAL_SPEC, rev):
        ds = S.render_datasheet(S.evaluate(spec, figs))
        pos = [ds.index(f"## View: {v} (") for v in VIEW_ORDER]
        assert pos == sorted(pos)
        assert "## View: pex_rc (binding)" in ds and "## View: sch_par (reported only" in ds


@pytest.mark.parametrize("row_id,side,past,inside", [c for c in LIMIT_CASES if c[0] in {r.id for r in NEEDS_ROWS}],
                         ids=[f"{c[0]}-{c[1]}" for c in LIMIT_CASES if c[0] in {r.id for r in NEEDS_ROWS}])
def test_rc_figure_printed_first_just_past_and_just_inside(row_id, side, past, inside):
    """The R+C figure of a row waiting for its condition: just past the limit at one condition reads
    'within the limit at 5 of 6' with that figure as the worst, where it was taken; just inside, 6 of 6."""
    row = REAL_SPEC.row(row_id)
    base = good_figures()
    base["meta"] = {"codes": {"pex_rc": "continuous"}}
    n = len(row.binding_conditions())
    unit = "" if row.type == "boolean" else f" {row.unit}"
    for cond in row.binding_conditions():
        text = S.evaluate(REAL_SPEC, place(base, row, cond, past)).result(row_id).describe()
        first = _first_view(text)
        assert first.startswith("pex_rc at continuous codes: "), text
        assert (f"worst {S._num(past)}{unit} at {S.where_text(*cond)}, within the limit at {n - 1} of {n} "
                "conditions") in first, text
        for ok in inside:
            text = S.evaluate(REAL_SPEC, place(base, row, cond, ok)).result(row_id).describe()
            assert f"within the limit at {n} of {n} conditions" in _first_view(text), text


def test_unreached_record_prints_best_figure_and_code():
    """A target out of reach on the R+C view: 'not reached' with the best figure and the code where it
    was found, first on the row; the figure written beside the record is not counted."""
    row = REAL_SPEC.row("leq_min_nH")
    cond = ("pex_rc", "tt", "1.8")
    figs = put_record(good_figures(), row.key, cond, _rec(also=["Rloss 0 at 39.6 nH out of reach",
                                                                "Rloss 0 at 80.8 nH found at band 2, trim +20 uA"]))
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    first = _first_view(text)
    assert first.startswith("pex_rc: not reached at pex_rc/tt/1.8V [Rloss 0 at 60 nH out of reach, lowest "
                            "+35.3 ohm at band 2, trim +80 uA, C1 4.96 pF, C2 60 fF (also: Rloss 0 at 39.6 nH "
                            "out of reach; Rloss 0 at 80.8 nH found at band 2, trim +20 uA)]"), text
    assert "within the limit at 5 of 6 conditions (1 not reached)" in first, text
    # with the condition built the row is unmet, although a figure inside the limit sits beside the record
    res = ev(figs).result(row.id)
    assert res.status == "unmet" and not res.met and len(res.unreached) == 1
    assert S.where_text(*cond) not in [s.where for s in res.samples]
    assert res.describe().startswith("not reached at pex_rc/tt/1.8V [Rloss 0 at 60 nH out of reach")
    assert "; sch_par: " in res.describe() and "; schematic: " in res.describe()   # the views beside
    assert row.id in [r.row.id for r in ev(figs).unmet]
    assert ev(figs, release=True).exit_code() == S.EXIT_GATE
    assert ev(good_figures(), release=True).exit_code() == S.EXIT_OK             # the record removed
    # every record of the row's key at another view or corner counts there only
    assert ev(put_record(good_figures(), row.key, ("pex_c", "tt", "1.8"), _rec())).result(row.id).met
    assert ev(put_record(good_figures(), row.key, ("pex_rc", "ll", "1.8"), _rec())).result(row.id).met
    assert ev(put_record(good_figures(), "idd_mA", cond, _rec())).result(row.id).met


def test_unreached_record_reaches_the_cli_list_and_datasheet(tmp_path):
    row = REAL_SPEC.row("srf_GHz")
    figs = put_record(good_figures(), row.key, ("pex_rc", "ss", "1.62"),
                      _rec(what="Rloss 0 at 80.8 nH", best=41.2))
    p = write_figures(tmp_path, figs)
    r = built_cli(tmp_path, p)
    assert r.returncode == S.EXIT_OK, r.stdout + r.stderr       # before the release: listed, no gate
    line = next(ln for ln in r.stdout.splitlines() if ln.startswith("  - srf_GHz: "))
    assert "not reached at pex_rc/ss/1.62V [Rloss 0 at 80.8 nH out of reach, lowest +41.2 ohm at band 2" in line
    # the record is no figure of its own: not among the figures no row names
    assert not [ln for ln in r.stdout.splitlines() if ln.startswith("note: ") and S.UNREACHED in ln]
    ds = (tmp_path / "datasheet.md").read_text()
    assert "| srf_GHz |" in ds and "Fail (1 not reached)" in ds
    assert "- srf_GHz: not reached at pex_rc/ss/1.62V [Rloss 0 at 80.8 nH out of reach" in ds
    r = built_cli(tmp_path, p, "--release")
    assert r.returncode == S.EXIT_GATE


@pytest.mark.parametrize("rec,word", [
    (_rec(best=35.3), "lowest +35.3 ohm"),
    (_rec(best=-12.0), "highest -12 ohm"),
    (_rec(goal="span_lo", what="Rloss -10 ohm at 60 nH", target=-10.0, best=-5.0), "lowest -5 ohm"),
    (_rec(goal="span_hi", what="Rloss +10 ohm at 60 nH", target=10.0, best=7.5), "highest +7.5 ohm"),
    (_rec(goal="leq", what="Leq 80.8 nH at Rloss 0", target=80.8, best=78.0, unit="nH"), "nearest 78 nH"),
], ids=["rloss0-above", "rloss0-below", "span-lo", "span-hi", "leq"])
def test_unreached_record_words(rec, word):
    row = SPEC.row("rloss_tune_low")
    res = ev(put_record(good_figures(), row.key, ("pex_rc", "ff", "1.62"), rec)).result(row.id)
    assert res.status == "unmet"
    assert f"{rec['what']} out of reach, {word} at band 2" in res.describe(), res.describe()


MALFORMED_RECORDS = [
    ("not-a-mapping", "lowest"),
    ("goal-unknown", _rec(goal="rloss1")),
    ("field-missing", {k: v for k, v in _rec().items() if k != "at"}),
    ("field-unknown", _rec(reached=False)),
    ("best-nan", _rec(best=float("nan"))),
    ("best-inf", _rec(best=float("inf"))),
    ("best-null", _rec(best=None)),
    ("best-text", _rec(best="35")),
    ("best-bool", _rec(best=True)),
    ("target-text", _rec(target="0")),
    ("what-empty", _rec(what=" ")),
    ("at-not-text", _rec(at=2)),
    ("also-not-a-list", _rec(also="Rloss 0 at 39.6 nH")),
    ("best-at-its-goal", _rec(best=0.0)),
    ("span-lo-reached", _rec(goal="span_lo", target=-10.0, best=-10.5)),
    ("span-hi-reached", _rec(goal="span_hi", target=10.0, best=10.5)),
]


@pytest.mark.parametrize("name,rec", MALFORMED_RECORDS, ids=[m[0] for m in MALFORMED_RECORDS])
def test_malformed_unreached_record_is_not_measured(tmp_path, name, rec):
    """A garbled record makes its condition 'not measured' with the reason -- never a pass, whatever
    figure sits beside it -- and never an input error of the figures file."""
    row = SPEC.row("leq_max_nH")
    cond = ("pex_rc", "ss", "1.8")
    figs = put_record(good_figures(), row.key, cond, rec)
    res = ev(figs).result(row.id)
    assert res.status == "unmet" and not res.met
    assert res.missing == [S.where_text(*cond)] and not res.unreached
    assert any(p.startswith(f"unreached record malformed at {S.where_text(*cond)}: ") for p in res.problems)
    assert ev(figs, release=True).exit_code() == S.EXIT_GATE
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    assert "(1 not measured: unreached record malformed at pex_rc/ss/1.8V: " in _first_view(text), text
    r = built_cli(tmp_path, write_figures(tmp_path, figs))
    assert r.returncode == S.EXIT_OK and "- leq_max_nH: " in r.stdout, r.stdout + r.stderr
    assert built_cli(tmp_path, write_figures(tmp_path, figs), "--release").returncode == S.EXIT_GATE
    # the same record well formed reads 'not reached'; removed, the row is met
    assert ev(put_record(good_figures(), row.key, cond, _rec())).result(row.id).unreached
    assert ev(good_figures()).result(row.id).met


def test_garbled_record_container_makes_every_row_there_not_measured():
    figs = good_figures()
    figs["pex_rc"]["tt"]["1.62"][S.UNREACHED] = ["leq_min_nH"]
    rep = ev(figs)
    for r in SPEC.rows:
        if r.scope == "condition" and r.kind != "reported" and "pex_rc" in r.views_binding \
                and "1.62" in r.supplies and "tt" in r.corners_binding:
            res = rep.result(r.id)
            assert res.status in ("unmet", "missing") and "pex_rc/tt/1.62V" in res.missing, r.id
    # the rows that do not read that condition are untouched
    assert rep.result("model_agreement_pct").met


def test_a_record_removed_leaves_the_condition_not_measured():
    """Without its figure and without a record a condition is 'not measured': the record is never
    assumed."""
    row = SPEC.row("leq_min_nH")
    figs = good_figures()
    del figs["pex_rc"]["tt"]["1.8"][row.key]
    res = ev(figs).result(row.id)
    assert res.status == "unmet" and res.missing == ["pex_rc/tt/1.8V"] and not res.unreached
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    assert "within the limit at 5 of 6 conditions (1 not measured)" in _first_view(text), text


@pytest.mark.parametrize("swap", [False, True], ids=["in-order", "swapped"])
def test_worst_unreached_record_either_order(swap):
    """Of two records the worse is printed whichever condition holds it: the farther from its goal
    (+41 ohm before +20 ohm), and a Leq out of reach before any Rloss miss."""
    row = SPEC.row("rloss_tune_high")
    a, b = ("pex_rc", "tt", "1.8"), ("pex_rc", "ss", "1.62")
    if swap:
        a, b = b, a
    figs = put_record(good_figures(), row.key, a, _rec(what="Rloss 0 at 39.6 nH", best=20.0))
    figs = put_record(figs, row.key, b, _rec(best=41.0))
    res = ev(figs).result(row.id)
    assert res.describe().startswith(f"not reached at 2 conditions, the worst at {S.where_text(*b)} "
                                     "[Rloss 0 at 60 nH out of reach, lowest +41 ohm"), res.describe()
    # below 0 the distance counts the same way: -30 is farther than +20
    figs = put_record(figs, row.key, b, _rec(best=-30.0))
    assert f"the worst at {S.where_text(*b)} [Rloss 0 at 60 nH out of reach, highest -30 ohm" in ev(figs) \
        .result(row.id).describe()
    # a Leq out of reach is worse than a larger Rloss miss
    figs = put_record(figs, row.key, a, _rec(goal="leq", what="Leq 39.6 nH at Rloss 0", target=39.6, best=39.9,
                                             unit="nH"))
    assert f"the worst at {S.where_text(*a)} [Leq 39.6 nH at Rloss 0 out of reach, nearest 39.9 nH" in ev(figs) \
        .result(row.id).describe()
    # equal records: the first condition in the spec's order
    figs = put_record(put_record(good_figures(), row.key, a, _rec(what="first")), row.key, b, _rec(what="second"))
    first = min((a, b), key=lambda c: row.binding_conditions().index(c))
    assert f"the worst at {S.where_text(*first)} [" in ev(figs).result(row.id).describe()


@pytest.mark.parametrize("goal,target,best,ok", [
    ("span_lo", -10.0, -10.0 + 1e-6, True), ("span_lo", -10.0, -10.0, False), ("span_lo", -10.0, -10.0 - 1e-6, False),
    ("span_hi", 10.0, 10.0 - 1e-6, True), ("span_hi", 10.0, 10.0, False), ("span_hi", 10.0, 10.0 + 1e-6, False),
    ("rloss0", 0.0, 1e-9, True), ("rloss0", 0.0, -1e-9, True), ("rloss0", 0.0, 0.0, False),
    ("leq", 80.8, 80.8 - 1e-6, True), ("leq", 80.8, 80.8 + 1e-6, True), ("leq", 80.8, 80.8, False),
])
def test_record_best_against_its_own_goal(goal, target, best, ok):
    """A record's best figure must miss its goal: just short of it is a well-formed 'not reached', at
    or past it the record contradicts itself and the condition is 'not measured'."""
    rec = _rec(goal=goal, target=target, best=best, unit="nH" if goal == "leq" else "ohm")
    assert (S._record_problem(rec) is None) is ok
    res = ev(put_record(good_figures(), "leq_min_nH", ("pex_rc", "tt", "1.8"), rec)).result("leq_min_nH")
    assert res.status == "unmet"
    assert bool(res.unreached) is ok and bool(res.missing) is not ok


@pytest.mark.parametrize("swap", [False, True], ids=["in-order", "swapped"])
def test_rloss0_found_elsewhere_is_not_measured_and_yields_to_a_miss(swap):
    """Rloss 0 found only away from the maps' code (goal elsewhere; its best may sit at 0): the condition
    is never within the limit and reads so; beside a real miss at another condition the miss is the
    one printed, whichever condition holds which."""
    row = SPEC.row("leq_min_nH")
    a, b = ("pex_rc", "tt", "1.62"), ("pex_rc", "ff", "1.8")
    if swap:
        a, b = b, a
    found = _rec(goal="elsewhere", best=0.0, at="band 2, trim +20 uA, C1 4.96 pF, C2 60 fF")
    assert S._record_problem(found) is None
    figs = put_record(good_figures(), row.key, a, found)
    res = ev(figs).result(row.id)
    assert res.status == "unmet"
    assert res.describe().startswith(f"not reached at {S.where_text(*a)} [Rloss 0 at 60 nH found only away from "
                                     "the code the maps solve from, at band 2, trim +20 uA, C1 4.96 pF, C2 60 fF "
                                     "(+0 ohm there): not measured there]"), res.describe()
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    assert "(1 with Rloss 0 found away from the maps' code)" in text, text
    figs = put_record(figs, row.key, b, _rec(goal="span_lo", what="Rloss -10 ohm at 39.6 nH", target=-10.0,
                                             best=-9.9))
    res = ev(figs).result(row.id)
    assert res.describe().startswith(f"not reached at 2 conditions, the worst at {S.where_text(*b)} "
                                     "[Rloss -10 ohm at 39.6 nH out of reach, lowest -9.9 ohm"), res.describe()
    text = S.evaluate(REAL_SPEC, figs).result(row.id).describe()
    assert "(1 not reached, 1 with Rloss 0 found away from the maps' code)" in text, text
