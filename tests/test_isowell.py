"""Isolated p-wells (layout/isowell.py): the iso_pair test cell is clean on both DRC decks and
matches its schematic with each lvt nfet's body on its own source; the drawn hole area and
perimeter in the group's params are the ones in the GDS; dummy poly adds no device and no DRC
error; planted faults fail just past the limit while the just-inside twin passes:
  * DNW under the ring 1.00 um from the hole edge (KLayout nwell.6, Magic nwell.5a,7) against
    1.03 (the default; the clean cell);
  * schematic bodies on VSS instead of the sources (Netgen pin matching) against bodies on the
    sources (the clean cell).
Run folders: build/isowell/<top>/ only."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import iso_dummies  # noqa: E402
import iso_pair  # noqa: E402
from layout import isowell as I  # noqa: E402
from layout import primitives as P  # noqa: E402
from pgflow import drc, lvs  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

RUNS = BUILD / "isowell"

# the LVS schematic of tests/cases/iso_pair.py (xschem style: W total, nf, m); VDD is a pin
# with no device (Magic extracts no p-well / deep n-well junction), the diode_pw2dn junctions
# belong in the post-layout bench only
SCH = """.subckt iso_pair DA GA SA DB GB SB DC GC SC VDD VSS
XMA DA GA SA {ba} sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=4 m=1
XMB DB GB SB {bb} sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 m=1
XMC DC GC SC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1
.ends
"""


def _sch(top: str, tag: str, text: str) -> Path:
    d = RUNS / top / f"sch_{tag}"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{top}.spice"
    p.write_text(text)
    return p


def _drc(gds, top):
    k = drc.klayout_drc(gds, top, RUNS / top / "drc_klayout")
    m = drc.magic_drc(gds, top, RUNS / top / "drc_magic")
    assert k.ran, k.summary()
    assert m.ran, m.summary()
    return k, m


def _layer(ly, cell, lay):
    li = ly.find_layer(*lay)
    return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


@pytest.fixture(scope="module")
def pair(kit):
    gds, top, out = iso_pair.build_with_info()
    assert top == "iso_pair"
    return gds, top, out


# ----------------------------------------------------------------------------- the clean cell
def test_iso_pair_clean_on_both_decks(pair):
    """Also the just-inside twin of the DNW fault: the ring's DNW is exactly 1.03 um."""
    gds, top, out = pair
    assert out["group_dev"].params["spacing"]["dnw_in"] == pytest.approx(1.03)
    k, m = _drc(gds, top)
    assert k.categories > 200
    assert k.counts == {}, k.summary()
    assert m.counts == {}, m.summary()


def test_iso_pair_lvs_bodies_on_sources(pair):
    gds, top, _ = pair
    sch = _sch(top, "src", SCH.format(ba="SA", bb="SB"))
    r = lvs.lvs(gds, top, sch, top, run_dir=RUNS / top / "lvs_src")
    assert r.passed, r.summary()
    assert r.final == "Circuits match uniquely." and not r.property_errors
    assert r.devices == (3, 3)
    # the body of each lvt nfet is its own p-well net, named by the ring's label
    text = r.layout_spice.read_text()
    bodies = {ln.split()[4] for ln in text.splitlines() if "nfet_01v8_lvt" in ln and ln.startswith("X")}
    assert bodies == {"SA", "SB"}, bodies


def test_lvs_fails_with_schematic_body_on_vss(pair):
    gds, top, _ = pair
    sch = _sch(top, "vss", SCH.format(ba="VSS", bb="VSS"))
    r = lvs.lvs(gds, top, sch, top, run_dir=RUNS / top / "lvs_vss")
    assert not r.passed
    assert r.final == "Top level cell failed pin matching.", r.summary()


def test_drawn_wells_equal_the_gds(pair):
    """params["wells"] (hole box, area, perimeter) = (DNW - n-well) read back from the GDS."""
    gds, top, out = pair
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    dnw = _layer(ly, cell, I.DNWELL)
    nw = _layer(ly, cell, P.LAYERS["nwell"])
    holes = sorted((dnw - nw).merged().each(), key=lambda p: p.bbox().left)
    g, grp = out["group"], out["group_dev"]
    wells = grp.params["wells"]
    assert [w["member"] for w in wells] == ["MA", "MB"]
    assert [w["net"] for w in wells] == ["SA", "SB"]
    assert len(holes) == len(wells)
    for poly, w in zip(holes, wells):
        assert poly.is_box()
        want = I.as_dbu(w["hole_um"]).transformed(g.trans)
        assert poly.bbox() == want
        assert poly.area() / 1e6 == pytest.approx(w["area_um2"], abs=1e-9)
        assert poly.perimeter() / 1000 == pytest.approx(w["perim_um"], abs=1e-9)
    assert dnw.count() == 1 and dnw.bbox() == I.as_dbu(grp.params["dnw_um"]).transformed(g.trans)
    assert nw.count() == 1 and nw.bbox() == I.as_dbu(grp.params["nwell_um"]).transformed(g.trans)
    assert nw.bbox() == g.bbox()      # the group's cell bbox is its n-well outer box


def test_terms_margins_and_keepout(pair):
    gds, top, out = pair
    g = out["group"]
    names = set(g.terms)
    assert {"MA.G", "MA.S", "MA.D", "MA.B", "MB.G", "MB.S", "MB.D", "MB.B", "VDD"} == names
    assert len(g.boxes("VDD")) == 4 and len(g.boxes("MA.B")) == 4
    sp = out["group_dev"].params["spacing"]
    assert sp["tap_to_tap"] > 1.11 and sp["strip"] >= 1.5
    assert min(sp["ntap_enc_in"], sp["ntap_enc_out"]) >= 0.18
    for m in ("MA", "MB"):
        bot, topb, left, right = g.boxes(f"{m}.B")
        s_bar = g.box(f"{m}.S")
        assert s_bar.bottom - bot.top >= 1500                       # 3 tracks below the source
        assert topb.bottom - g.box(f"{m}.G").top >= 1500             # 3 tracks above the gate
        assert min(s_bar.left - left.right, right.left - s_bar.right) >= 500
    # the substrate guard ring's tap sits exactly at the "diff" keep-out (0.34 from the n-well)
    ring_left = out["ring"].boxes("B")[2]
    nwb = I.as_dbu(out["group_dev"].params["nwell_um"]).transformed(g.trans)
    assert ring_left.left == I.keepout(g, "diff").right == nwb.right + 340
    ko = I.keepouts(g)
    dnwb = I.as_dbu(out["group_dev"].params["dnw_um"]).transformed(g.trans)
    assert ko["ptap"] == nwb.enlarged(130, 130) and ko["dnw"] == dnwb.enlarged(6300, 6300)
    assert ko["nwell"] == dnwb.enlarged(4500, 4500)


# ----------------------------------------------------------------------------- planted DNW fault
def test_dnw_enclosure_1p00_fails_both_decks(kit):
    gds, top = iso_pair.build(dnw_in=1.00)
    assert top == "iso_pair_dnw1p00"
    k, m = _drc(gds, top)
    assert set(k.counts) == {"nwell.6"} and k.counts["nwell.6"] > 0, k.summary()
    assert m.counts and all("nwell.5a" in rule for rule in m.counts), m.summary()


def test_iso_group_refuses_values_under_the_limits(kit):
    ly = iso_pair.kdb.Layout()
    ly.dbu = 0.001
    for kw in ({"dnw_in": 1.0}, {"strip": 0.8}, {"tap_hole": 0.1}, {"nw_over": 0.35},
               {"margin_bottom": 0.2}, {"strip": 0.84, "tap_hole": 0.13}):
        with pytest.raises(ValueError):
            I.iso_group(ly, [(P.nfet(ly, 1.0, 0.15), "B")], **kw)
    f = P.nfet(ly, 1.0, 0.15)
    with pytest.raises(ValueError):
        I.iso_group(ly, [(f, "B1"), (f, "B2")])
    with pytest.raises(ValueError):
        I.iso_group(ly, [(P.pfet(ly, 1.0, 0.15), "B")])


# ----------------------------------------------------------------------------- dummy poly
def test_dummy_poly_geometry(kit):
    ly = iso_pair.kdb.Layout()
    ly.dbu = 0.001
    for args, on_pitch in (((1.0, 0.15, 1), False), ((1.0, 0.15, 4), False), ((2.0, 0.5, 2), True),
                           ((0.42, 0.15, 3), True)):
        d = P.nfet_lvt(ly, *args)
        diff = _layer(ly, d.cell, P.LAYERS["diff"])
        gates_before = (diff & _layer(ly, d.cell, P.LAYERS["poly"])).count()
        l_nm = P.um(args[1])
        left, right = I.dummy_poly(ly, d, on_pitch=on_pitch)
        poly = _layer(ly, d.cell, P.LAYERS["poly"])
        gates = diff & poly
        assert gates.count() == gates_before == args[2]                  # no new gate
        g0 = sorted(gates.each(), key=lambda p: p.bbox().left)[0].bbox()
        for b in (left, right):
            assert b.width() == l_nm
            assert (kdb.Region(b) & diff.sized(75)).is_empty()            # poly.4
            others = poly - kdb.Region(b)
            assert others.separation_check(kdb.Region(b), 210).is_empty()  # poly.2
        assert left.right <= diff.bbox().left - 75 and right.left >= diff.bbox().right + 75
        if on_pitch:
            assert (g0.left - left.left) % (g0.width() + 280) == 0
        else:
            assert left.right == diff.bbox().left - 75
        with pytest.raises(ValueError):
            I.dummy_poly(ly, d)


def test_dummy_variants_clean_and_extract_no_device(kit):
    """nf = 1 (gate bar wider than the gate), L = 1 on pitch, nf = 3 on pitch; holes of different
    heights in one DNW: both decks clean, LVS matches (dummies extract nothing)."""
    gds, top, out = iso_dummies.build_with_info()
    assert set(out["group_dev"].params["dummy_poly"]) == {"M1", "M2", "M3"}
    k, m = _drc(gds, top)
    assert k.counts == {}, k.summary()
    assert m.counts == {}, m.summary()
    sch = _sch(top, "src", iso_dummies.SCH)
    r = lvs.lvs(gds, top, sch, top, run_dir=RUNS / top / "lvs")
    assert r.passed, r.summary()
    assert r.devices == (3, 3)
    n_x = sum(1 for ln in r.layout_spice.read_text().splitlines() if ln.startswith("X") and "nfet" in ln)
    assert n_x == 1 + 1 + 3          # one line per finger, none from a dummy


def test_group_without_dummies_clean(kit):
    gds, top = iso_pair.build(dummies=False)
    k, m = _drc(gds, top)
    assert k.counts == {}, k.summary()
    assert m.counts == {}, m.summary()
