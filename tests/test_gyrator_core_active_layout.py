"""The core's layout, gyrator_core_active (layout/gyrator_core_active.py; the core without its bank
capacitors C1 / C2, whose nodes v2 / v1 / c2s are pins): the flow's sign-off of it (both DRC decks 0,
LVS unique with properties against xschem/gyrator_core_active.sch, every device in its ring and ONE
guard ring around the core, the generator's outline) and its extraction; and the planted faults that
must fail their gate:
  * the drain of M5 opened   -> LVS (net mismatch);
  * M7 drawn with half its W -> LVS (property error);
  * the outer guard ring removed, or cut open -> the ring check's outer-ring ("core") check; every
    device keeps its own ring, so the same layout passes the per-device check (the outer check is
    what catches it).
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import active_m5_drain_open  # noqa: E402
import active_m7_half  # noqa: E402
import active_ring_gapped  # noqa: E402
import active_ring_removed  # noqa: E402
from layout import gyrator_core_active as G  # noqa: E402
from pgflow import lvs, netlist, paths, postlayout  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402
from pgflow.ringcheck import check_rings  # noqa: E402

TOP = G.TOP
FIGURES = BUILD / "gyrator_core" / "figures.json"
LVS_NETLIST = BUILD / "gyrator_core" / f"{TOP}.lvs.spice"


@pytest.fixture(scope="module")
def tools(kit):
    missing = [t for t in ("klayout", "magic", "netgen") if shutil.which(t) is None]
    if missing or not paths.NETGEN_SETUP.is_file():
        pytest.fail("nokit: missing " + ", ".join(missing or [str(paths.NETGEN_SETUP)]), pytrace=False)
    return True


@pytest.fixture(scope="module")
def signoff(flow):
    assert flow["signoff"].returncode == 0, flow["signoff"].stdout[-3000:] + flow["signoff"].stderr[-3000:]
    return json.loads(FIGURES.read_text())["signoff"]


def test_signoff_drc_both_decks_clean(signoff):
    assert signoff["drc_klayout"] == 0 and signoff["drc_magic"] == 0


def test_signoff_lvs_unique_with_properties(signoff):
    assert signoff["lvs"] is True


def test_signoff_rings_and_outer_ring(signoff):
    assert signoff["ring"] is True


def test_signoff_area_is_the_generators_outline(signoff):
    assert signoff["area_outline"] is True


def test_every_device_of_the_active_cell_is_placed():
    d = G.load()
    placed = {n for shelf in G.SHELVES for _, names in shelf for n in names}
    assert placed == set(d.active().names())


def test_wells_are_listed_with_area_and_perimeter(flow):
    data = json.loads((BUILD / TOP / "layout.json").read_text())
    d = G.load()
    iso = {n for shelf in G.SHELVES for kind, names in shelf if kind == "iso" for n in names}
    assert {w["member"] for w in data["wells"]} == iso
    for w in data["wells"]:
        x0, y0, x1, y1 = w["hole_um"]
        assert w["net"] == d.fets[w["member"]].b
        assert abs(w["area_um2"] - (x1 - x0) * (y1 - y0)) < 1e-3
        assert abs(w["perim_um"] - 2 * ((x1 - x0) + (y1 - y0))) < 1e-3


def test_post_layout_views_hold_the_wells_junctions(flow):
    wells = json.loads((BUILD / TOP / "layout.json").read_text())["wells"]
    for view, (_, dst) in postlayout.VIEWS.items():
        text = (BUILD / "gyrator_core" / dst).read_text()
        # each junction sits behind a 0 V source on its anode (pgflow/postlayout.py junction_lines)
        diodes = {ln.split()[1]: ln.split() for ln in text.splitlines() if ln.startswith(postlayout.JUNCTION_PREFIX)}
        sources = {ln.split()[2]: ln.split()[1] for ln in text.splitlines() if ln.startswith(postlayout.JUNCTION_SOURCE)}
        assert len(diodes) == len(sources) == len(wells), view
        for w in wells:
            anode = next(a for a, net in sources.items() if net == w["net"])
            d = diodes[anode]
            assert d[2] == "vdd" and d[3] == postlayout.PW2DN, (view, w, d)
            par = dict(t.split("=", 1) for t in d if "=" in t)
            assert float(par["area"]) == pytest.approx(w["area_um2"], rel=1e-9), (view, w, d)
            assert float(par["perim"]) == pytest.approx(w["perim_um"], rel=1e-9), (view, w, d)


def test_rc_extraction_has_signal_resistors(flow):
    sub = netlist.read_subckts(BUILD / TOP / f"{TOP}.pex_rc.spice")[-1]
    nets = {ln.split()[1].split(".")[0] for ln in sub.elements("R")}
    for net in ("in", "v1", "v2", "e"):
        assert net in nets, net
    assert not {"vss", "vdd"} & nets     # left out on purpose (Makefile ACT_RC_IGNORE)


def _lvs(gds, top, tag):
    return lvs.lvs(gds, top, LVS_NETLIST, TOP, run_dir=BUILD / TOP / "test_faults" / tag)


def test_fault_m5_drain_open_fails_lvs(tools, flow):
    gds, top = active_m5_drain_open.build()
    r = _lvs(gds, top, "m5_open")
    assert not r.passed
    assert r.final != lvs.FINAL_PASS, r.summary()


def test_fault_m7_half_w_fails_lvs_as_a_property_error(tools, flow):
    gds, top = active_m7_half.build()
    r = _lvs(gds, top, "m7_half")
    assert not r.passed
    assert any("M7" in p and " w circuit1" in p for p in r.property_errors), r.summary()


def test_fault_outer_ring_removed_fails_the_ring_check(tools):
    gds, top = active_ring_removed.build()
    per_device = check_rings(gds, top)
    outer = check_rings(gds, top, outer=True)
    assert per_device.ok, per_device.summary()          # every device still has its ring ...
    assert not outer.ok                                 # ... only the outer check catches it
    assert any(r.startswith("core at") for r in outer.reasons), outer.summary()


def test_fault_outer_ring_gapped_fails_the_ring_check(tools):
    """The outer ring cut open (2 um): the outer check finds it open, the per-device check does not
    look at it; the intact ring passes the same check (test_signoff_rings_and_outer_ring)."""
    gds, top = active_ring_gapped.build()
    assert check_rings(gds, top).ok
    outer = check_rings(gds, top, outer=True)
    assert not outer.ok
    assert any(r.startswith("core at") and "open" in r for r in outer.reasons), outer.summary()
