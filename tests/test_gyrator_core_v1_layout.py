"""The sign-off test cell gyrator_core_v1 (the OLD fixed-code core, retired from the binding
sign-off: layout/gyrator_core_v1.py from design/gyrator_core_v1.yaml): it builds, both DRC
decks find it clean, every nfet and MiM sits in a closed p-tap ring, and it passes LVS against
xschem/gyrator_core_v1.sch with W/L exact (resistor L checked exactly here: Netgen's kit setup
compares it at 1 %).  The generator is parametric (a yaml with every size changed passes too),
and planted faults fail the gate that must catch them:
  * M7 with half its W          -> LVS property error (topology still matches);
  * the drain of M5 opened      -> LVS net mismatch;
  * a MiM plate enclosure 5 nm under capm.3 -> both decks flag capm.3 (the 0.14 twin is clean).
The DRC of the core runs once per module (fixture); every run has its own folder under build/.
"""
from __future__ import annotations

import math
import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import core_m5_drain_open  # noqa: E402
import core_m7_half  # noqa: E402
import core_mim_enclosure  # noqa: E402
import core_scaled  # noqa: E402
import prims_res_lvt  # noqa: E402
from layout import gyrator_core_v1 as G  # noqa: E402
from layout import primitives as P  # noqa: E402
from pgflow import drc, lvs, netlist, paths  # noqa: E402
from pgflow.paths import BUILD, REPO  # noqa: E402
from pgflow.ringcheck import check_rings  # noqa: E402
from pgflow.xschem import netlist_sch  # noqa: E402

TOP = "gyrator_core_v1"     # the sign-off test cell (the old core); gyrator_core is the redesign
SCH = REPO / "xschem" / f"{TOP}.sch"


@pytest.fixture(scope="module")
def kit():
    """Kit files and tools for DRC + LVS; FAILS (never skips) with 'nokit' when absent."""
    missing = [str(p) for p in (paths.KLAYOUT_DRC, paths.MAGICRC, paths.NETGEN_SETUP, paths.XSCHEMRC)
               if not p.is_file()]
    missing += [t for t in ("klayout", "magic", "netgen", "xschem") if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


@pytest.fixture(scope="module")
def design():
    return G.load()


@pytest.fixture(scope="module")
def core(kit):
    gds, top, built = G.build(BUILD / TOP / "test_layout", top=TOP)
    return gds, top, built


@pytest.fixture(scope="module")
def core_drc(core):
    gds, top, _ = core
    base = BUILD / TOP / "test_layout"
    return drc.klayout_drc(gds, top, base / "drc_klayout"), drc.magic_drc(gds, top, base / "drc_magic")


@pytest.fixture(scope="module")
def sch_spice(kit):
    r = netlist_sch(SCH, lvs=True, run_dir=BUILD / TOP / "test_layout" / "xschem", top=TOP)
    assert r.ok, r.summary()
    return r.spice


@pytest.fixture(scope="module")
def core_lvs(core, sch_spice):
    gds, top, _ = core
    return lvs.lvs(gds, top, sch_spice, TOP, run_dir=BUILD / TOP / "test_layout" / "lvs")


def _flat(layout: kdb.Layout, cell: kdb.Cell, ln: int, dt: int) -> kdb.Region:
    li = layout.find_layer(ln, dt)
    return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()


# ----------------------------------------------------------------------------- primitives
def _devices(spice: Path) -> list[tuple[str, dict]]:
    """(model, {param: float}) of every device line of a Magic netlist (all subcircuits)."""
    out = []
    for b in netlist.read_subckts(spice):
        for ln in b.elements("X"):
            toks = ln.split()
            model = [t for t in toks if "=" not in t][-1]
            if model.startswith("sky130_fd_pr__"):
                out.append((model, {k: float(v) for k, v in (t.split("=", 1) for t in toks if "=" in t)}))
    return out


def test_new_primitives_clean_and_extracted_exactly(kit):
    """lvt fets, the res_xhigh_po_0p35 serpentine (any segment count, exact L), MiM top_m2."""
    gds, top = prims_res_lvt.build()
    base = BUILD / top
    k, m = drc.klayout_drc(gds, top, base / "drc_klayout"), drc.magic_drc(gds, top, base / "drc_magic")
    assert k.ok, k.summary()
    assert m.ok, m.summary()
    ex = lvs.extract(gds, top, base / "extract")
    assert ex.ok, ex.reasons
    got = sorted((mdl, tuple(sorted((p, round(v, 4)) for p, v in kv.items() if p in ("w", "l"))))
                 for mdl, kv in _devices(ex.spice))
    want = sorted((mdl, tuple(sorted((p, round(v, 4)) for p, v in kv.items()))) for mdl, kv in prims_res_lvt.EXPECTED)
    assert got == want
    top_lines = " ".join(netlist.find(netlist.read_subckts(ex.spice), top).elements("X"))
    for k_ in range(len(prims_res_lvt.RES)):     # each resistor between its own two pins
        assert re.search(rf"\bR{k_}[AB] R{k_}[AB] VSUBS rxpo_", top_lines), top_lines


# ----------------------------------------------------------------------------- build
def test_core_builds(core, design):
    gds, top, built = core
    assert Path(gds).is_file() and top == TOP
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(TOP)
    assert cell is not None
    bb = cell.bbox()
    area_mm2 = bb.width() * bb.height() * 1e-12
    print(f"{TOP} bbox {bb.width() / 1000:.2f} x {bb.height() / 1000:.2f} um = {area_mm2:.5f} mm2")
    assert area_mm2 > 0      # a test cell: no area limit (the core's lives in spec/gyrator_core.yaml)
    # every device of the yaml is drawn (parts of split devices add up to nf)
    assert set(built.fets) == set(design.fets)
    for n, f in design.fets.items():
        assert sum(pl.device.params["nf"] for pl in built.fets[n]) == f.nf
        assert all(math.isclose(pl.device.params["w_finger"] * f.nf, f.w, abs_tol=1e-9) for pl in built.fets[n])
    assert set(built.caps) == set(design.caps) and set(built.res) == set(design.res)
    # all on the 5 nm grid
    for li in ly.layer_indexes():
        assert kdb.Region(cell.begin_shapes_rec(li)).grid_check(P.GRID, P.GRID).is_empty(), ly.get_info(li)


def test_core_pins_on_the_edge(core, design):
    gds, _, _ = core
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(TOP)
    bb = cell.bbox()
    found = {}
    for dt in (16, 5):
        li = ly.find_layer(P.PIN_LAYERS["met2"], dt)
        assert li is not None
        for s in cell.shapes(li).each():
            if s.is_text():
                found.setdefault(s.text_string, set()).add(dt)
    assert {p: found.get(p) for p in design.pins} == {p: {16, 5} for p in design.pins}
    rects = [s.box for s in cell.shapes(ly.find_layer(P.PIN_LAYERS["met2"], 16)).each() if s.is_box()]
    assert len(rects) == len(design.pins)
    for r in rects:
        assert r.left == bb.left or r.right == bb.right or r.bottom == bb.bottom or r.top == bb.top, r
    m2 = _flat(ly, cell, *P.LAYERS["met2"])
    for r in rects:
        assert (kdb.Region(r) - m2).is_empty(), f"pin {r} without met2 under it"


# ----------------------------------------------------------------------------- sign-off gates
def test_core_drc_klayout_clean(core_drc):
    k, _ = core_drc
    assert k.ran, k.summary()
    assert k.categories == sum(len(c) for c in drc.full_rule_set().values())
    assert k.counts == {}, k.summary()
    print(k.summary())


def test_core_drc_magic_clean(core_drc):
    _, m = core_drc
    assert m.ran, m.summary()
    assert m.counts == {}, m.summary()
    print(m.summary())


def test_core_rings(core, design):
    gds, top, _ = core
    r = check_rings(gds, top)
    assert r.ok, r.summary()
    n_parts = sum(len(G._parts(f)) for f in design.fets.values() if f.kind == "n")
    assert r.checked == {"nfet diffusion": n_parts, "capm": len(design.caps)}, r.summary()


def test_core_lvs_passes(core_lvs, design):
    r = core_lvs
    assert r.passed, r.summary()
    assert r.final == lvs.FINAL_PASS and not r.property_errors
    n_dev = len(design.fets) + len(design.caps) + len(design.res)
    assert r.devices == (n_dev, n_dev), r.summary()
    assert sorted(a.lower() for a, _ in r.pins) == sorted(design.pins)
    print(r.summary())


def test_core_extracted_sizes_are_exact(core_lvs, design):
    """Every resistor's L and every MiM's W/L as Magic extracted them (fets: total W and L are
    compared by Netgen with the project's 1e-6 tolerance in test_core_lvs_passes)."""
    devs = _devices(core_lvs.layout_spice)
    res = [round(kv["l"], 4) for mdl, kv in devs if mdl.endswith("res_xhigh_po_0p35")]
    caps = [(round(kv["w"], 4), round(kv["l"], 4)) for mdl, kv in devs if mdl.endswith("cap_mim_m3_1")]
    assert sorted(res) == sorted(round(r.l, 4) for r in design.res.values())
    assert sorted(caps) == sorted((round(c.w, 4), round(c.l, 4)) for c in design.caps.values())


# ----------------------------------------------------------------------------- parametric
def test_generator_follows_the_yaml(kit):
    """Every size changed (fet W / 2, MiM W, L x 0.7, resistor L x 1.5): clean and LVS-equal to a
    reference netlist written from the same yaml."""
    gds, top, ref, _, built = core_scaled.build()
    base = BUILD / top
    k, m = drc.klayout_drc(gds, top, base / "drc_klayout"), drc.magic_drc(gds, top, base / "drc_magic")
    assert k.ok, k.summary()
    assert m.ok, m.summary()
    rc = check_rings(gds, top)
    assert rc.ok, rc.summary()
    r = lvs.lvs(gds, top, ref, top, run_dir=base / "lvs")
    assert r.passed, r.summary()


# ----------------------------------------------------------------------------- planted faults
def test_fault_m7_half_w_is_a_property_error(kit, sch_spice):
    gds, top = core_m7_half.build()
    r = lvs.lvs(gds, top, sch_spice, TOP, run_dir=BUILD / top / "lvs")
    assert not r.passed, r.summary()
    assert r.final == lvs.FINAL_PASS, r.summary()       # topology intact
    assert any(lvs.PROPERTY_ERRORS in x for x in r.reasons), r.reasons
    w = G.load().fets["M7"].w
    pat = re.compile(rf"\bw circuit1: {w / 2:g}\s+circuit2: {w:g}\s")
    assert any("M7" in p and pat.search(p) for p in r.property_errors), r.property_errors


def test_fault_m5_drain_open_fails_lvs(kit, sch_spice):
    gds, top = core_m5_drain_open.build()
    r = lvs.lvs(gds, top, sch_spice, TOP, run_dir=BUILD / top / "lvs")
    assert not r.passed, r.summary()
    assert r.final != lvs.FINAL_PASS
    assert r.nets is not None and r.nets[0] > r.nets[1], r.summary()   # an open adds layout nets


@pytest.mark.parametrize("enc, clean", [(140, True), (135, False)], ids=["capm.3-at-limit", "capm.3-5nm-under"])
def test_fault_mim_enclosure(kit, enc, clean):
    gds, top = core_mim_enclosure.build(enc)
    base = BUILD / top
    k, m = drc.klayout_drc(gds, top, base / "drc_klayout"), drc.magic_drc(gds, top, base / "drc_magic")
    assert k.ran and m.ran, f"{k.summary()} | {m.summary()}"
    if clean:
        assert k.ok and m.ok, f"{k.summary()} | {m.summary()}"
    else:
        assert set(k.counts) == {"capm.3"} and k.counts["capm.3"] > 0, k.summary()
        assert set(m.counts) == {"capm.3"} and m.counts["capm.3"] > 0, m.summary()
