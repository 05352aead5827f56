"""layout/moscap.mos_cap: the core's MOS capacitors (10 um fingers, L = 4 um, drain = source =
body rail) in tests/cases/moscap_cell.py (nfet_01v8 nf 20 in a p-tap ring; pfet_01v8_lvt nf 20 +
nf 10 in parallel in one n-tap ring).  GDS and run folders under build/moscap/ only.

Both DRC decks clean; Magic extracts one device per finger with the right model, w = 10, l = 4
and no warning; Netgen merges the fingers and the parallel parts and matches the kit-symbol
lines (W 200 nf 20, W 300 nf 30) uniquely with no property error; a schematic L of 4.005 or one
finger too many (W 210 nf 21) fails on the property; the planted fault "D = S tie inside the
transistor's own cell" (the wrapper flattened) fails LVS on Magic's per-finger warnings."""
from __future__ import annotations

import re
import shutil
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import moscap_cell as C  # noqa: E402
from layout import primitives as P  # noqa: E402
from layout.moscap import mos_cap  # noqa: E402
from pgflow import drc, lvs  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

RUN = BUILD / "moscap"
_FET = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")


@pytest.fixture(scope="module")
def cell(kit):
    if shutil.which("netgen") is None:
        pytest.fail("nokit: netgen not on PATH", pytrace=False)
    return C.build()


@pytest.fixture(scope="module")
def lvs_ok(cell):
    gds, top = cell
    return lvs.lvs(gds, top, C.schematic(), top, run_dir=RUN / "test_lvs")


def _netgen_only(lvs_ok, sch: Path, name: str) -> lvs.LvsResult:
    """Netgen on the already extracted layout against another schematic."""
    res = lvs.LvsResult(lvs_ok.gds, lvs_ok.top, sch, lvs_ok.top)
    lvs.netgen_lvs(lvs_ok.layout_spice, lvs_ok.top, sch, lvs_ok.top, RUN / name, res)
    res.passed = not res.reasons
    return res


def test_geometry_l4_w10_fingers():
    ly = kdb.Layout()
    ly.dbu = 0.001
    for kind, lvt in (("n", False), ("p", True)):
        d = mos_cap(ly, kind, 10.0, 4.0, 20, lvt=lvt)
        reg = lambda n: kdb.Region(d.cell.begin_shapes_rec(P.layer_index(ly, n))).merged()  # noqa: E731
        gates = reg("diff") & reg("poly")
        assert gates.count() == 20
        assert all(g.bbox().width() == 4000 and g.bbox().height() == 10000 for g in gates.each())
        assert reg("met2").is_empty() and reg("via").is_empty()        # all on met1
        assert set(d.terms) == {"G", "T"} and d.box("G").bottom > d.box("T").top
        assert d.params["model"] == ("sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8_lvt")


def test_drc_both_decks_clean(cell):
    gds, top = cell
    k = drc.klayout_drc(gds, top, RUN / "test_drc_klayout")
    m = drc.magic_drc(gds, top, RUN / "test_drc_magic")
    assert k.ran and k.categories > 200, k.summary()
    assert m.ran, m.summary()
    assert k.ok, k.summary()
    assert m.ok, m.summary()


def test_magic_extracts_every_finger_w10_l4(lvs_ok):
    assert lvs_ok.layout_spice is not None, lvs_ok.summary()
    seen = Counter()
    for ln in lvs_ok.layout_spice.read_text().splitlines():
        m = _FET.match(ln)
        if m:
            params = dict(kv.split("=", 1) for kv in m.group(6).split())
            assert float(params["w"]) == pytest.approx(10.0) and float(params["l"]) == pytest.approx(4.0), ln
            seen[m.group(5)] += 1
    assert seen == {"sky130_fd_pr__nfet_01v8": 20, "sky130_fd_pr__pfet_01v8_lvt": 30}
    out = (lvs_ok.run_dir / "extract" / "extract.out").read_text()
    assert "warnings" not in out and "missing" not in out


def test_lvs_matches_uniquely_without_property_errors(lvs_ok):
    assert lvs_ok.passed, lvs_ok.summary()
    assert lvs_ok.final == "Circuits match uniquely." and not lvs_ok.property_errors
    assert lvs_ok.devices == (2, 2)
    assert lvs_ok.raw_devices[1] == {"sky130_fd_pr__nfet_01v8": 20, "sky130_fd_pr__pfet_01v8_lvt": 30}


@pytest.mark.parametrize("what, kw, needle", [
    ("l", {"l": 4.005}, "l circuit1: 4"),
    ("w", {"wn": 210.0}, "w circuit1: 200"),
])
def test_lvs_property_just_past_fails(lvs_ok, what, kw, needle):
    sch = C.schematic(path=RUN / f"case_moscap_bad_{what}.sch.spice", **kw)
    res = _netgen_only(lvs_ok, sch, f"test_lvs_bad_{what}")
    assert not res.passed
    assert any(needle in p for p in res.property_errors), res.summary()


def test_tie_inside_the_transistor_cell_fails(kit):
    """The rule mos_cap relies on: D = S ties in the wrapper, never in the fet's own cell."""
    gds, top = C.build(tag="_flat", flat_parts=True)
    r = lvs.lvs(gds, top, C.schematic(path=RUN / "case_moscap_flat.sch.spice", top=top), top,
                run_dir=RUN / "test_lvs_flat")
    assert not r.passed
    assert any("warnings" in x for x in r.reasons), r.summary()
