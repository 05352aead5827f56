"""pgflow.spec: every limit of every row, generated from the spec itself.

For each minimum / maximum / equals limit: a figure just past the limit at any one
binding condition fails the row (and is reported as the worst case, at that place);
the limit itself and a figure just inside pass.  NaN, null, a missing figures file and
a failing sign-off row make the CLI exit non-zero; performance misses do not, until
--release or `released: true`.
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
SPEC = S.load_spec(SPEC_PATH)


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
            if r.type == "count":
                cases.append((r.id, "minimum", int(r.minimum) - 1, [int(r.minimum), int(r.minimum) + 1]))
            else:
                e = _eps(r.minimum)
                cases.append((r.id, "minimum", r.minimum - e, [r.minimum, r.minimum + e]))
        if r.maximum is not None:
            if r.type == "count":
                cases.append((r.id, "maximum", int(r.maximum) + 1, [int(r.maximum), int(r.maximum) - 1]))
            else:
                e = _eps(r.maximum)
                cases.append((r.id, "maximum", r.maximum + e, [r.maximum, r.maximum - e]))
    return cases


LIMIT_CASES = limit_cases()


def run_cli(*args, cwd=REPO):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "pgflow.spec", *map(str, args)], cwd=cwd,
                          env=env, capture_output=True, text=True, timeout=120)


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
    rep = S.evaluate(SPEC, good_figures())
    assert rep.unmet == [], [r.row.id for r in rep.unmet]
    assert all(r.met for r in rep.stretch)
    assert rep.nonfinite == []
    assert rep.exit_code() == S.EXIT_OK
    # with every figure present the release gate passes too
    assert S.evaluate(SPEC, good_figures(), release=True).exit_code() == S.EXIT_OK


# ---------------------------------------------------------------------------------------
# every limit: just past fails, just inside passes, at every binding condition
# ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("row_id,side,past,inside", LIMIT_CASES,
                         ids=[f"{c[0]}-{c[1]}" for c in LIMIT_CASES])
def test_limit_just_past_fails_just_inside_passes(row_id, side, past, inside):
    row = SPEC.row(row_id)
    base = good_figures()
    for cond in conditions_of(row):
        rep = S.evaluate(SPEC, place(base, row, cond, past))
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
            res = S.evaluate(SPEC, place(base, row, cond, ok)).result(row_id)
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
    assert S.evaluate(SPEC, figs).result(row_id).met


def test_worst_case_direction():
    row = SPEC.row("srf_GHz")                   # minimum limit: the smallest figure
    assert row.minimum is not None and row.maximum is None
    figs = good_figures()
    conds = row.binding_conditions()
    for i, cond in enumerate(conds):
        figs = place(figs, row, cond, 5.0 + i)
    res = S.evaluate(SPEC, figs).result("srf_GHz")
    assert res.worst.value == 5.0 and res.worst.where == S.where_text(*conds[0])
    row = SPEC.row("idd_mA")                    # maximum limit: the largest figure
    assert row.maximum is not None and row.minimum is None
    figs = good_figures()
    for i, cond in enumerate(row.binding_conditions()):
        figs = place(figs, row, cond, 1.0 + 0.1 * i)
    res = S.evaluate(SPEC, figs).result("idd_mA")
    assert res.met and res.worst.where == S.where_text(*row.binding_conditions()[-1])


# ---------------------------------------------------------------------------------------
# NaN, null, missing figures
# ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None], ids=["nan", "inf", "null"])
def test_nonfinite_figure_fails_row_and_cli(tmp_path, bad):
    row = SPEC.row("idd_mA")
    cond = row.binding_conditions()[0]
    figs = place(good_figures(), row, cond, bad)
    rep = S.evaluate(SPEC, figs)
    assert rep.result("idd_mA").status == "unmet"
    assert rep.nonfinite and rep.exit_code() != 0
    p = write_figures(tmp_path, figs)            # json.dumps writes NaN / Infinity / null
    r = run_cli(SPEC_PATH, p)
    assert r.returncode == S.EXIT_INPUT, r.stdout + r.stderr
    assert "non-finite" in r.stdout


def test_nan_in_a_reported_view_still_fails_cli(tmp_path):
    figs = good_figures()
    figs["schematic"]["ll"]["1.62"]["leq_100M_nH"] = float("nan")
    r = run_cli(SPEC_PATH, write_figures(tmp_path, figs))
    assert r.returncode != 0


def test_nan_signoff_count_fails(tmp_path):
    figs = good_figures()
    figs["signoff"]["drc_magic"] = float("nan")
    r = run_cli(SPEC_PATH, write_figures(tmp_path, figs))
    assert r.returncode != 0


def test_missing_figures_file_fails(tmp_path):
    r = run_cli(SPEC_PATH, tmp_path / "nope" / "figures.json")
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
    r = run_cli(SPEC_PATH, write_figures(tmp_path, text))
    assert r.returncode == S.EXIT_INPUT, r.stdout + r.stderr


def test_missing_binding_figure_keeps_row_on_list():
    row = SPEC.row("idd_mA")
    figs = good_figures()
    v, c, s = row.binding_conditions()[-1]
    del figs[v][c][s][row.key]
    res = S.evaluate(SPEC, figs).result("idd_mA")
    assert res.status == "unmet" and res.missing == [S.where_text(v, c, s)]


def test_rows_needing_banks_read_not_yet_measured():
    figs = good_figures()
    for r in SPEC.rows:
        if r.needs and r.scope == "condition":
            for v in S.VIEWS:
                for c in S.CORNERS:
                    for s in S.SUPPLIES:
                        figs[v][c][s].pop(r.key, None)
    rep = S.evaluate(SPEC, figs)
    needing = [r for r in SPEC.rows if r.needs and r.kind == "binding"]
    assert needing
    for r in needing:
        res = rep.result(r.id)
        assert res.status == "needs"
        assert f"not yet measured (needs: {', '.join(r.needs)})" in res.describe()
    assert rep.exit_code() == S.EXIT_OK
    assert S.evaluate(SPEC, figs, release=True).exit_code() == S.EXIT_GATE


# ---------------------------------------------------------------------------------------
# gating
# ---------------------------------------------------------------------------------------
SIGNOFF_ROWS = [r for r in SPEC.rows if r.scope == "signoff"]


@pytest.mark.parametrize("row_id", [r.id for r in SIGNOFF_ROWS])
def test_failing_signoff_row_fails_cli(tmp_path, row_id):
    row = SPEC.row(row_id)
    assert row.gate == "now"
    bad = (not row.equals) if row.type == "boolean" else int(row.maximum) + 1
    r = run_cli(SPEC_PATH, write_figures(tmp_path, place(good_figures(), row, None, bad)))
    assert r.returncode == S.EXIT_GATE, r.stdout + r.stderr
    assert f"- {row_id}:" in r.stdout


@pytest.mark.parametrize("row_id", [r.id for r in SIGNOFF_ROWS])
def test_missing_signoff_figure_fails_cli(tmp_path, row_id):
    figs = good_figures()
    del figs["signoff"][SPEC.row(row_id).key]
    r = run_cli(SPEC_PATH, write_figures(tmp_path, figs))
    assert r.returncode == S.EXIT_GATE


def test_performance_miss_is_listed_but_passes_before_release(tmp_path):
    row = SPEC.row("idd_mA")
    assert row.gate == "release"
    figs = place(good_figures(), row, row.binding_conditions()[0], row.maximum * 2)
    p = write_figures(tmp_path, figs)
    r = run_cli(SPEC_PATH, p)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.count(S.UNMET_TITLE) == 1
    unmet_block = r.stdout.split(S.STRETCH_TITLE)[0]
    assert "- idd_mA:" in unmet_block and "brief: " in unmet_block
    r = run_cli(SPEC_PATH, p, "--release")
    assert r.returncode == S.EXIT_GATE
    # released: true in the spec has the same effect as --release
    data = yaml.safe_load(SPEC_PATH.read_text())
    data["released"] = True
    sp = tmp_path / "released.yaml"
    sp.write_text(yaml.safe_dump(data))
    r = run_cli(sp, p)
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
    rep = S.evaluate(SPEC, figs, release=True)
    assert all(not rep.result(r.id).met for r in stretch if r.key != "srf_GHz")
    assert rep.unmet == [] and rep.exit_code() == S.EXIT_OK


def test_output_layout_and_datasheet(tmp_path):
    p = write_figures(tmp_path, good_figures())
    r = run_cli(SPEC_PATH, p)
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
    run_cli(SPEC_PATH, p)
    assert "| Fail |" in (tmp_path / "datasheet.md").read_text()


def test_terminal_summary_text(tmp_path):
    assert "figures are missing" in S.unmet_summary(SPEC_PATH, tmp_path / "figures.json")
    p = write_figures(tmp_path, good_figures())
    text = S.unmet_summary(SPEC_PATH, p)
    assert S.UNMET_TITLE in text and "(none" in text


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
    lambda d: d["electrical_parameters"][0].update(changed_from_brief=""),
    lambda d: d["conditions"]["extraction"].pop("ss"),
    lambda d: d["signoff"][0].update(spec={"maximum": 0.5}),                            # count limit
    lambda d: d["signoff"][2].update(spec={"maximum": 1}),                              # boolean row
    lambda d: d.update(released="yes"),
], ids=["dup-id", "no-limit", "bad-gate", "binding-never", "bad-kind", "min>max", "nan-limit",
        "bad-supply", "no-brief", "empty-reason", "no-extraction", "fractional-count",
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
