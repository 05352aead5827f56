"""pgflow.spec: a reported row of several counts (the Monte Carlo's second draw, mc_extra_seeds:
seeds passing / undecided / failing), printed on THE ONE LIST as reported, gating nothing.

Its figures are <key>_pass, <key>_undecided, <key>_fail at the row's condition and must be whole
counts in 0..natural_max that sum to natural_max (every seed counted once).  Cases on each side of
that: the sum just inside (= natural_max) prints and exits 0; one seed more or less, a negative, a
fractional, a boolean or a null count, or a count above natural_max, exits 2 (an impossible figure:
a garbled figure never prints as a score); a text figure fails to load (exit 2); a missing count
prints "not measured" and no score.  The row's schema: counts only on a reported count row with
natural_max; on_list only on a reported row.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest
import yaml

from pgflow import spec as S

REPO = Path(__file__).resolve().parent.parent
SPEC_PATH = REPO / "spec" / "gyrator_core.yaml"
DATA = yaml.safe_load(SPEC_PATH.read_text())
SPEC = S.spec_from_dict(DATA, SPEC_PATH)
ROW = SPEC.row("mc_extra_seeds")
(VIEW, CORNER, SUPPLY), = ROW.binding_conditions()
N = ROW.natural_max


def figs(**counts) -> dict:
    f = {VIEW: {CORNER: {SUPPLY: {f"{ROW.key}_{k}": v for k, v in counts.items()}}}}
    return f


def run(f: dict):
    rep = S.evaluate(SPEC, f)
    return rep, S.format_list(rep), rep.exit_code()


def test_the_row():
    assert ROW.kind == "reported" and ROW.gate == "never" and ROW.on_list and not ROW.has_limit
    assert ROW.counts == ("pass", "undecided", "fail") and N == 80
    assert S.count_keys(ROW) == ["mc_extra_seeds_pass", "mc_extra_seeds_undecided", "mc_extra_seeds_fail"]


def test_counts_print_on_the_list():
    rep, text, code = run(figs(**{"pass": 75, "undecided": 2, "fail": 3}))
    assert code == S.EXIT_OK
    line = next(ln for ln in text.splitlines() if ln.lstrip().startswith("- mc_extra_seeds:"))
    assert f"75 pass, 2 undecided, 3 fail of {N} seeds at {S.where_text(VIEW, CORNER, SUPPLY)}" in line
    assert text.index(S.REPORTED_TITLE) > text.index(S.NEXT_TITLE)          # after the list's sections
    report = S.format_report(rep)
    # every count key is named by the row: none of them in the checker's "figures not named by any
    # spec row (ignored)" note (the spec's finds section may say "ignored" of its own)
    assert "mc_extra_seeds" in report and "not named by any spec row" not in report
    assert "75 pass" in S.render_datasheet(rep)


@pytest.mark.parametrize("counts,ok", [
    ((N - 5, 2, 3), True),                       # the sum just inside: natural_max
    ((N - 4, 2, 3), False), ((N - 6, 2, 3), False),   # one seed more / less than were run
    ((N, 0, 0), True), ((N + 1, 0, 0), False),   # a count at / past natural_max
    ((-1, 1, N), False), ((N - 5.5, 2.5, 3), False), ((True, 2, N - 3), False), ((None, 2, 3), False)])
def test_garbled_counts_fail_closed(counts, ok):
    rep, text, code = run(figs(**dict(zip(ROW.counts, counts))))
    assert (code == S.EXIT_OK) is ok, (counts, code, rep.result(ROW.id).problems)
    if not ok:
        assert code == S.EXIT_INPUT
        assert f"{counts[0]} pass" not in text or counts[0] is None


@pytest.mark.parametrize("drop", ["pass", "undecided", "fail"])
def test_a_missing_count_is_not_measured(drop):
    c = {"pass": 75, "undecided": 2, "fail": 3}
    c.pop(drop)
    rep, text, code = run(figs(**c))
    line = next(ln for ln in text.splitlines() if ln.lstrip().startswith("- mc_extra_seeds:"))
    assert "not measured" in line and "75 pass" not in line
    assert code == S.EXIT_OK                     # a reported row gates nothing


def test_a_text_count_fails_to_load(tmp_path):
    p = tmp_path / "figures.json"
    p.write_text(json.dumps(figs(**{"pass": "75", "undecided": 2, "fail": 3})))
    assert S.main([str(SPEC_PATH), str(p), "--datasheet", str(tmp_path / "ds.md")]) == S.EXIT_INPUT


def test_cli_prints_the_counts(tmp_path, capsys):
    p = tmp_path / "figures.json"
    p.write_text(json.dumps(figs(**{"pass": 75, "undecided": 2, "fail": 3})))
    assert S.main([str(SPEC_PATH), str(p), "--datasheet", str(tmp_path / "ds.md")]) == S.EXIT_OK
    assert "75 pass, 2 undecided, 3 fail" in capsys.readouterr().out


@pytest.mark.parametrize("mutate", [
    lambda r: r.__setitem__("kind", "binding"),
    lambda r: r.pop("natural_max"),
    lambda r: r.__setitem__("counts", ["pass"]),
    lambda r: r.__setitem__("counts", ["pass", "pass"]),
    lambda r: r.__setitem__("counts", "pass, fail"),
    lambda r: r.__setitem__("type", "real"),
    lambda r: r.__setitem__("on_list", "yes")])
def test_schema(mutate):
    data = copy.deepcopy(DATA)
    r = next(x for x in data["electrical_parameters"] if x["id"] == "mc_extra_seeds")
    mutate(r)
    if r.get("kind") == "binding":
        r["spec"] = {"minimum": 1}
    with pytest.raises(S.SpecError):
        S.spec_from_dict(data, SPEC_PATH)


def test_on_list_only_on_a_reported_row():
    data = copy.deepcopy(DATA)
    r = next(x for x in data["electrical_parameters"] if x["id"] == "mc_yield")
    r["on_list"] = True
    with pytest.raises(S.SpecError):
        S.spec_from_dict(data, SPEC_PATH)
