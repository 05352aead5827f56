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
