"""Sign-off area: the KLayout bounding box of the top cell (the figure written to figures.json)
against an independent measure, the outline the layout generator derives from its own
placement (layout.json beside the GDS), on the sign-off test cell gyrator_core_v1 (the old
core, layout/gyrator_core_v1.py).  They agree to one database unit on the nominal test cell;
a shape 5 nm outside the outline fails and its twin flush with the outline passes; an outline
figure off by a factor 2 fails; a missing or foreign layout.json fails closed."""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import core_area_mismatch  # noqa: E402
from layout import gyrator_core_v1 as G  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from pgflow.signoff import OUTLINE_JSON, area_check  # noqa: E402

TOP = "gyrator_core_v1"     # the sign-off test cell (the old core)


@pytest.fixture(scope="module")
def core():
    gds, top, built = G.build(BUILD / TOP / "test_area", top=TOP)
    return gds, top, built


def test_generator_writes_its_outline(core):
    gds, top, built = core
    assert G.OUTLINE_JSON == OUTLINE_JSON
    data = json.loads((gds.parent / OUTLINE_JSON).read_text())
    assert (data["top"], data["gds"]) == (top, gds.name)
    o = built.outline
    assert data["outline_um"] == [round(v / 1000, 6) for v in (o.left, o.bottom, o.right, o.top)]


def test_signoff_area_agrees_with_the_generator_outline(core):
    gds, top, built = core
    a = area_check(gds, top)
    assert a.ok, a.summary()
    assert a.area_mm2 == pytest.approx(a.outline_mm2, rel=1e-9, abs=0)
    o = built.outline
    assert a.area_mm2 == pytest.approx(o.width() * o.height() * 1e-12, rel=1e-9, abs=0)
    print(a.summary())


@pytest.mark.parametrize("kind, ok, words", [
    ("stray_flush", True, ""),
    ("stray_5nm_out", False, "right by +0.005 um"),
    ("outline_half", False, "right by +"),
], ids=["shape-flush-with-outline-passes", "shape-5nm-outside-fails", "outline-factor-2-fails"])
def test_planted_area_mismatch(kind, ok, words):
    gds, top = core_area_mismatch.build(kind)
    a = area_check(gds, top)
    assert a.ok is ok, a.summary()
    assert words in a.reason, a.reason
    if kind == "outline_half":
        assert a.area_mm2 == pytest.approx(2 * a.outline_mm2, rel=1e-3)


def test_missing_or_foreign_outline_fails_closed(core):
    gds, top, _ = core
    alone = BUILD / TOP / "test_area_alone"
    if alone.exists():
        shutil.rmtree(alone)
    alone.mkdir(parents=True)
    lone = alone / gds.name
    shutil.copy(gds, lone)
    a = area_check(lone, top)                      # no layout.json beside it
    assert not a.ok and "no usable generator outline" in a.reason, a.reason
    a = area_check(gds, "no_such_cell")
    assert not a.ok and "cannot read" in a.reason, a.reason
    data = json.loads((gds.parent / OUTLINE_JSON).read_text())
    data["top"] = "other_cell"
    (alone / OUTLINE_JSON).write_text(json.dumps(data))
    a = area_check(lone, top)
    assert not a.ok and "outline of" in a.reason, a.reason
