"""The spec's `finds` (faults in files the project cannot change) on THE ONE LIST, and their schema."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from pgflow import spec as S

SPEC = Path(__file__).resolve().parents[1] / "spec" / "gyrator_core.yaml"


def _data() -> dict:
    return yaml.safe_load(SPEC.read_text())


def test_committed_finds_are_on_the_list():
    sp = S.load_spec(SPEC)
    assert {f.id for f in sp.finds} >= {"magic_extresist_double_count", "ngspice_pw2dn_transient"}
    text = S.format_list(S.evaluate(sp, {}))
    assert S.FINDS_TITLE in text
    for f in sp.finds:
        assert f"  - {f.id} ({f.where}): " in text


def test_no_finds_no_section():
    d = _data()
    d.pop("finds")
    sp = S.spec_from_dict(d, SPEC)
    assert sp.finds == [] and S.FINDS_TITLE not in S.format_list(S.evaluate(sp, {}))


@pytest.mark.parametrize("edit", ["missing_field", "extra_field", "empty_text", "not_text", "duplicate", "not_a_list",
                                  "not_a_mapping"])
def test_garbled_finds_fail(edit):
    d = _data()
    f = d["finds"]
    if edit == "missing_field":
        del f[0]["handling"]
    elif edit == "extra_field":
        f[0]["gate"] = "now"
    elif edit == "empty_text":
        f[0]["what"] = "  "
    elif edit == "not_text":
        f[0]["where"] = 8.3
    elif edit == "duplicate":
        f.append(copy.deepcopy(f[0]))
    elif edit == "not_a_list":
        d["finds"] = {"id": "x"}
    else:
        f[0] = "magic is wrong"
    with pytest.raises(S.SpecError):
        S.spec_from_dict(d, SPEC)
