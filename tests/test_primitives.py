"""Layout primitives: geometry facts the generators promise (no external tool needed)."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from layout import primitives as P
from layout import testcell


def _layout():
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def _flat(ly, cell, name):
    li = ly.find_layer(*P.LAYERS[name])
    return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


def test_every_vertex_on_the_5nm_grid():
    ly = _layout()
    out = testcell.draw(ly)
    top = out["top"]
    for li in ly.layer_indexes():
        r = kdb.Region(top.begin_shapes_rec(li))
        assert r.grid_check(P.GRID, P.GRID).is_empty(), ly.get_info(li)


def test_odd_sizes_stay_on_grid():
    ly = _layout()
    top = ly.create_cell("ODD")
    for i, d in enumerate([P.nfet(ly, 0.555, 0.155, nf=3), P.pfet(ly, 0.715, 0.265, nf=2),
                           P.mim_cap(ly, 3.335, 2.005), P.ptap_ring(ly, (0.0, 0.0, 1.235, 0.985))]):
        d.place(top, 20.0 * i, 0.0)
    for li in ly.layer_indexes():
        r = kdb.Region(top.begin_shapes_rec(li))
        assert r.grid_check(P.GRID, P.GRID).is_empty(), ly.get_info(li)


def test_nfet_terminals_and_size():
    ly = _layout()
    d = P.nfet(ly, 2.0, 0.15, nf=2)
    assert d.params["w_total"] == pytest.approx(4.0)
    assert set(d.terms) == {"D", "S", "G"}
    assert all(t.layer == "met1" for t in d.terms["G"] + d.terms["S"])
    assert d.box("D").width() >= 260          # takes a via1
    assert d.box("G").height() >= 260         # takes a via1
    diff = _flat(ly, d.cell, "diff")
    assert diff.bbox().height() == 2000
    gates = diff & _flat(ly, d.cell, "poly")
    assert gates.count() == 2 and all(p.bbox().width() == 150 for p in gates.each())
    cell_box = d.cell.bbox()
    for ts in d.terms.values():
        for t in ts:
            assert cell_box.contains(t.box.p1) and cell_box.contains(t.box.p2)


def test_nfet_licon_to_gate_is_at_the_limit():
    """The testcell's nfet sits exactly at licon.11 (0.055): the at-limit layout of the rule."""
    ly = _layout()
    d = P.nfet(ly, 2.0, 0.15, nf=2)
    diff = _flat(ly, d.cell, "diff")
    gate = diff & _flat(ly, d.cell, "poly")
    licon_d = _flat(ly, d.cell, "licon") & diff
    assert licon_d.separation_check(gate, 55).is_empty()
    assert not licon_d.separation_check(gate, 56).is_empty()


def test_drain_strap_for_more_than_one_drain_column():
    ly = _layout()
    d = P.nfet(ly, 0.42, 0.15, nf=4)
    assert d.box("D", "met2").width() > 0
    assert len(d.boxes("D", "met1")) == 2
    assert len(d.boxes("S", "met1")) == 1 + 3     # strap + 3 source columns
    with pytest.raises(KeyError):
        P.nfet(ly, 1.0, 0.15, nf=2).box("D", "met2")


def test_place_transforms_terminals():
    ly = _layout()
    top = ly.create_cell("T")
    d = P.nfet(ly, 1.0, 0.15, nf=1)
    p = d.place(top, 5.0, 2.0, rot=90, mirror=True)
    t = kdb.Trans(1, True, 5000, 2000)
    assert p.box("G") == d.box("G").transformed(t)
    assert p.bbox() == d.cell.bbox().transformed(t)


def test_mim_cap_plates():
    ly = _layout()
    m = P.mim_cap(ly, 10.0, 5.0)
    capm = _flat(ly, m.cell, "capm")
    assert capm.bbox().width() == 10000 and capm.bbox().height() == 5000
    m3 = _flat(ly, m.cell, "met3")
    assert (capm.sized(140) - m3).is_empty()                       # capm.3
    v3 = _flat(ly, m.cell, "via3")
    assert (v3 - capm.sized(-140)).is_empty() and v3.count() > 100  # capm.4, array
    v2 = _flat(ly, m.cell, "via2")
    assert v2.count() > 0 and capm.separation_check(v2, 1000).is_empty()  # capm.8 margin
    assert m.box("CBOT").left < capm.bbox().left and m.box("CTOP").right > capm.bbox().right


def test_ptap_ring_is_closed_and_outside_the_box():
    ly = _layout()
    box = kdb.Box(0, 0, 3000, 2000)
    r = P.ptap_ring(ly, box)
    for lay in ("tap", "li", "met1", "psdm"):
        reg = _flat(ly, r.cell, lay)
        polys = list(reg.each())
        assert len(polys) == 1 and polys[0].holes() == 1, lay
        assert (reg & kdb.Region(box)).is_empty(), lay
    assert _flat(ly, r.cell, "licon").count() > 20


def test_via_stack_pads_hold_their_cuts():
    ly = _layout()
    c = ly.create_cell("V")
    pads = P.via_stack(c, kdb.Box(0, 0, 100, 100), "li", "met4")
    assert set(pads) == {"li", "met1", "met2", "met3", "met4"}
    for cut, (lo, hi) in {"mcon": ("li", "met1"), "via": ("met1", "met2"),
                          "via2": ("met2", "met3"), "via3": ("met3", "met4")}.items():
        cuts = _flat(ly, c, cut)
        assert cuts.count() >= 1
        for lay in (lo, hi):
            assert (cuts - kdb.Region(pads[lay])).is_empty()
    assert pads["met3"].width() * pads["met3"].height() >= P.RULES["m3_area"]


def test_wire_refuses_diagonals():
    ly = _layout()
    c = ly.create_cell("W")
    assert len(P.wire(c, "met2", [(0, 0), (5, 0), (5, 3)], 0.3)) == 2
    with pytest.raises(ValueError):
        P.wire(c, "met2", [(0, 0), (1, 1)], 0.3)


def test_pin_writes_drawing_purposes_16_and_5():
    ly = _layout()
    c = ly.create_cell("P")
    P.rect(c, "met1", kdb.Box(0, 0, 500, 500))
    P.pin(c, "met1", kdb.Box(0, 0, 500, 500), "VSS")
    texts = {}
    for dt in (16, 5):
        li = ly.find_layer(68, dt)
        texts[dt] = [s.text.string for s in c.shapes(li).each() if s.is_text()]
    assert texts == {16: ["VSS"], 5: ["VSS"]}
    assert [s.box for s in c.shapes(ly.find_layer(68, 16)).each() if s.is_box()] == [kdb.Box(0, 0, 500, 500)]


def test_rule_overrides_are_checked():
    with pytest.raises(KeyError):
        P.nfet(_layout(), 1.0, 0.15, rules={"no_such_rule": 1})
