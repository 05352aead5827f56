"""layout/res_poly.res_high_po: sky130_fd_pr__res_high_po_2p85, L = 2.25 um, in a p-tap ring
(tests/cases/res_high_po_cell.py; GDS and run folders under build/res_poly/ only).

Both DRC decks clean; Magic extracts ONE sky130_fd_pr__res_high_po_2p85 with l=2.25 (the model
name carries W: Magic picks it by the measured width, w>2.84 w<2.86); LVS against the kit symbol's
line matches uniquely with no property error, a schematic L of 2.30 (and 2.255) fails on the L
property; the ring at 0.48 um from the resistor poly passes Magic's poly.9, at 0.475 fails it."""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import res_high_po_cell as C  # noqa: E402
from layout import primitives as P  # noqa: E402
from layout.res_poly import HPO_WIDTHS, res_high_po  # noqa: E402
from pgflow import drc, lvs  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

RUN = BUILD / "res_poly"
_DEV = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\S+)\s+(.*)$")


@pytest.fixture(scope="module")
def cell(kit):
    if shutil.which("netgen") is None:
        pytest.fail("nokit: netgen not on PATH", pytrace=False)
    return C.build()


@pytest.fixture(scope="module")
def lvs_ok(cell):
    gds, top = cell
    return lvs.lvs(gds, top, C.schematic(C.L), top, run_dir=RUN / "test_lvs")


def _res_lines(spice: Path) -> list[tuple[str, dict]]:
    out = []
    for ln in spice.read_text().splitlines():
        m = _DEV.match(ln)
        if m:
            params = dict(kv.split("=", 1) for kv in m.group(5).split())
            out.append((m.group(4), params))
    return out


def test_drc_both_decks_clean(cell):
    gds, top = cell
    k = drc.klayout_drc(gds, top, RUN / "test_drc_klayout")
    m = drc.magic_drc(gds, top, RUN / "test_drc_magic")
    assert k.ran and k.categories > 200, k.summary()
    assert m.ran, m.summary()
    assert k.ok, k.summary()
    assert m.ok, m.summary()


def test_magic_extracts_one_res_high_po_2p85_l_2p25(lvs_ok):
    assert lvs_ok.layout_spice is not None, lvs_ok.summary()
    devs = _res_lines(lvs_ok.layout_spice)
    assert len(devs) == 1, devs
    model, params = devs[0]
    assert model == "sky130_fd_pr__res_high_po_2p85"
    assert float(params["l"]) == pytest.approx(2.25, abs=1e-9)


def test_drawn_width_and_layers():
    ly = kdb.Layout()
    ly.dbu = 0.001
    d = res_high_po(ly, 2.85, 2.25)
    body = kdb.Region(d.cell.shapes(P.layer_index(ly, "polyres"))).merged()
    assert body.count() == 1 and body.bbox().width() == 2850 and body.bbox().height() == 2250
    rpm = kdb.Region(d.cell.shapes(ly.layer(86, 20)))
    poly = kdb.Region(d.cell.shapes(P.layer_index(ly, "poly")))
    assert (poly.sized(200) - rpm).is_empty()                       # RPM = resistor + 0.2
    assert d.params["slots"] == 4
    assert set(d.terms) == {"A", "B"}
    for t in "AB":     # the met1 bar sits on the terminal's li (which covers xpc: 0.08 into the body)
        assert d.box(t, "li").contains(d.box(t).p1) and d.box(t, "li").contains(d.box(t).p2)
    assert d.box("A").top < 80 and d.box("B").bottom > 2250 - 80


def test_lvs_matches_uniquely_without_property_errors(lvs_ok):
    assert lvs_ok.passed, lvs_ok.summary()
    assert lvs_ok.final == "Circuits match uniquely."
    assert not lvs_ok.property_errors
    assert lvs_ok.devices == (1, 1)


@pytest.mark.parametrize("l_sch", [2.30, 2.255])
def test_lvs_wrong_l_in_schematic_fails_on_the_property(cell, lvs_ok, l_sch):
    gds, top = cell
    res = lvs.LvsResult(Path(gds), top, C.schematic(l_sch), top)
    lvs.netgen_lvs(lvs_ok.layout_spice, top, res.sch, top, RUN / "test_lvs_wrong_l", res)
    res.passed = not res.reasons
    assert not res.passed
    assert res.final == "Circuits match uniquely."          # topology fine, the L property is not
    assert any(f"circuit2: {l_sch:g}" in p and "l circuit1: 2.25" in p for p in res.property_errors), \
        res.summary()


def test_ring_gap_poly9_limit(kit):
    """Magic poly.9: resistor to diffusion/tap >= 0.48 um (the KLayout deck has no such rule)."""
    gds, top = C.build(ring_gap=0.475, tag="_gap_bad")
    bad = drc.magic_drc(gds, top, RUN / "test_gap_bad_magic")
    assert bad.ran, bad.summary()
    assert set(bad.counts) == {"poly.9"} and bad.total > 0, bad.summary()
    gds, top = C.build(ring_gap=0.48, tag="_gap_ok")
    ok_m = drc.magic_drc(gds, top, RUN / "test_gap_ok_magic")
    ok_k = drc.klayout_drc(gds, top, RUN / "test_gap_ok_klayout")
    assert ok_m.ok, ok_m.summary()
    assert ok_k.ok, ok_k.summary()


@pytest.mark.parametrize("w", sorted(HPO_WIDTHS))
def test_every_kit_width_extracts_its_model(kit, w):
    gds, top = C.build(w=w, l=3.1, tag=f"_w{HPO_WIDTHS[w]}")
    ex = lvs.extract(gds, top, RUN / f"test_extract_w{HPO_WIDTHS[w]}")
    assert ex.ok, ex.reasons
    devs = _res_lines(ex.spice)
    assert [m for m, _ in devs] == [f"sky130_fd_pr__res_high_po_{HPO_WIDTHS[w]}"]
    assert float(devs[0][1]["l"]) == pytest.approx(3.1, abs=1e-9)


@pytest.mark.parametrize("w", [2.0, 2.86, 0.34])
def test_other_widths_refused(w):
    ly = kdb.Layout()
    ly.dbu = 0.001
    with pytest.raises(ValueError):
        res_high_po(ly, w, 2.25)
