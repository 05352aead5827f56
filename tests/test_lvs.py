"""LVS gate (pgflow.xschem + pgflow.lvs): the testcell passes against xschem/testcell.sch;
planted layout faults (tests/cases/lvs_*.py, GDS under build/case_lvs_*/) fail, each for its
own reason; the gate fails closed on what Netgen prints, including a W error that Netgen
reports beside "Circuits match uniquely."."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import lvs_flat_ok  # noqa: E402
import lvs_open  # noqa: E402
import lvs_pin_missing  # noqa: E402
import lvs_pin_renamed  # noqa: E402
import lvs_short  # noqa: E402
import lvs_wstep  # noqa: E402
from layout import testcell  # noqa: E402
from pgflow import lvs, paths  # noqa: E402
from pgflow.paths import BUILD, REPO  # noqa: E402
from pgflow.xschem import netlist_sch  # noqa: E402

SCH = REPO / "xschem" / "testcell.sch"
PINS = ["D", "G", "S", "VSS", "CTOP", "CBOT"]


@pytest.fixture(scope="module")
def kit():
    """Kit files and tools for LVS; FAILS (never skips) with 'nokit' when absent."""
    missing = [str(p) for p in (paths.MAGICRC, paths.NETGEN_SETUP, paths.XSCHEMRC) if not p.is_file()]
    missing += [t for t in ("magic", "netgen", "xschem") if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


@pytest.fixture(scope="module")
def sch_spice(kit):
    r = netlist_sch(SCH, lvs=True, run_dir=BUILD / "testcell" / "test_xschem_lvs")
    assert r.ok, r.summary()
    return r.spice


@pytest.fixture(scope="module")
def testcell_gds(kit):
    gds, top = testcell.build()
    assert Path(gds).is_file()
    return gds, top


def run_case(mod, sch_spice):
    gds, top = mod.build()
    return lvs.lvs(gds, top, sch_spice, "testcell")


# ----------------------------------------------------------------------------- xschem
def test_xschem_lvs_netlist(kit):
    r = netlist_sch(SCH, lvs=True, run_dir=BUILD / "testcell" / "test_xschem_lvs_check")
    assert r.ok, r.summary()
    assert r.ports == PINS
    text = r.spice.read_text()
    assert "XM1 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2" in text
    assert "XC1 CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in text
    assert "ad=" not in text


def test_xschem_sim_netlist(kit):
    r = netlist_sch(SCH, lvs=False, run_dir=BUILD / "testcell" / "test_xschem_sim")
    assert r.ok, r.summary()
    assert r.ports == PINS
    text = r.spice.read_text()
    assert ".subckt testcell" in text and "ad=" in text and "nf=2" in text


def test_xschem_missing_symbol_fails(kit):
    d = BUILD / "case_xschem_missing_symbol"
    d.mkdir(parents=True, exist_ok=True)
    bad = d / "case_xschem_missing_symbol.sch"
    bad.write_text(SCH.read_text().replace("sky130_fd_pr/cap_mim_m3_1.sym", "sky130_fd_pr/cap_mim_bogus.sym"))
    r = netlist_sch(bad, lvs=True, run_dir=d / "xschem")
    assert not r.ok
    assert any("IS MISSING" in x for x in r.reasons), r.reasons


def test_xschem_missing_schematic_fails(kit):
    r = netlist_sch(BUILD / "no_such_cell" / "no_such_cell.sch", run_dir=BUILD / "no_such_cell" / "xschem")
    assert not r.ok and r.reasons


# ----------------------------------------------------------------------------- LVS passes
def test_lvs_testcell_passes(testcell_gds, sch_spice):
    gds, top = testcell_gds
    r = lvs.lvs(gds, top, sch_spice)
    assert r.passed, r.summary()
    assert r.final == lvs.FINAL_PASS
    assert r.devices == (2, 2) and r.nets == (6, 6)
    assert sorted(a for a, _ in r.pins) == sorted(PINS)
    assert not r.property_errors
    # before Netgen merges them, the layout has the two fingers of M1 and the MiM
    assert r.raw_devices[1] == {"sky130_fd_pr__cap_mim_m3_1": 1, "sky130_fd_pr__nfet_01v8": 2}


def test_lvs_flat_control_passes(kit, sch_spice):
    r = run_case(lvs_flat_ok, sch_spice)
    assert r.passed, r.summary()


def test_lvs_cli(testcell_gds, sch_spice):
    gds, top = testcell_gds
    py = sys.executable
    ok = subprocess.run([py, "-m", "pgflow.lvs", "--gds", str(gds), "--top", top, "--sch", str(sch_spice),
                         "--run-dir", str(BUILD / "testcell" / "test_lvs_cli")],
                        cwd=REPO, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "LVS PASS" in ok.stdout
    g2, t2 = lvs_short.build()
    bad = subprocess.run([py, "-m", "pgflow.lvs", "--gds", str(g2), "--top", t2, "--sch", str(sch_spice),
                          "--sch-top", "testcell", "--run-dir", str(BUILD / t2 / "test_lvs_cli")],
                         cwd=REPO, capture_output=True, text=True)
    assert bad.returncode != 0 and "LVS FAIL" in bad.stdout, bad.stdout + bad.stderr


# ----------------------------------------------------------------------------- planted faults
def test_lvs_open_fails(kit, sch_spice):
    r = run_case(lvs_open, sch_spice)
    assert not r.passed, r.summary()
    assert r.final != lvs.FINAL_PASS
    assert r.devices == (3, 2) and r.nets == (7, 6), r.summary()


def test_lvs_short_fails(kit, sch_spice):
    r = run_case(lvs_short, sch_spice)
    assert not r.passed, r.summary()
    assert r.nets == (5, 6), r.summary()
    assert any("electrically shorted" in x for x in r.reasons), r.reasons   # Magic's own warning
    assert any("pin" in x.lower() for x in r.reasons), r.reasons


def test_lvs_w_one_step_is_a_property_error(kit, sch_spice):
    r = run_case(lvs_wstep, sch_spice)
    # Netgen's verdict is the passing text; only the property check stops it
    assert r.final == lvs.FINAL_PASS, r.summary()
    assert r.devices == (2, 2) and r.nets == (6, 6)
    assert not r.passed, r.summary()
    assert any(lvs.PROPERTY_ERRORS in x for x in r.reasons), r.reasons
    assert any("w circuit1: 4.005" in p and "circuit2: 4 " in p for p in r.property_errors), r.property_errors


def test_lvs_pin_renamed_fails(kit, sch_spice):
    r = run_case(lvs_pin_renamed, sch_spice)
    assert not r.passed, r.summary()
    assert any("pin names differ" in x and "drain" in x for x in r.reasons), r.reasons
    assert r.final != lvs.FINAL_PASS


def test_lvs_pin_missing_fails(kit, sch_spice):
    r = run_case(lvs_pin_missing, sch_spice)
    assert not r.passed, r.summary()
    assert any("pin names differ" in x and "cbot" in x for x in r.reasons), r.reasons
    assert r.final != lvs.FINAL_PASS


# ----------------------------------------------------------------------------- fails closed
def test_lvs_wrong_top_cell_fails(testcell_gds, sch_spice):
    gds, _ = testcell_gds
    r = lvs.lvs(gds, "no_such_top", sch_spice, "testcell", run_dir=BUILD / "testcell" / "test_lvs_wrongtop")
    assert not r.passed
    assert any("not in the GDS" in x for x in r.reasons), r.reasons


def test_lvs_missing_gds_fails(kit, sch_spice):
    r = lvs.lvs(BUILD / "no_such_cell" / "no_such_cell.gds", "no_such_cell", sch_spice, "testcell")
    assert not r.passed and any("GDS not found" in x for x in r.reasons)


def test_netgen_parser_fails_closed_on_nothing():
    r = lvs.LvsResult(Path("x.gds"), "x", Path("x.spice"), "x")
    lvs.parse_netgen("", "", r)
    assert r.reasons and r.final == ""


def test_netgen_parser_distrusts_a_cut_short_pin_table():
    """Netgen 1.5 printed 'Cell pin lists are equivalent.' after a cut-short pin table with
    **Mismatch** rows (seen on the open fault): the verdict alone must not pass."""
    report = "\n".join([
        "Subcircuit summary:",
        "Circuit 1: a                               |Circuit 2: b                               ",
        "-------------------------------------------|-------------------------------------------",
        "Number of devices: 2                       |Number of devices: 2                       ",
        "Number of nets: 6                          |Number of nets: 6                          ",
        "---------------------------------------------------------------------------------------",
        "Subcircuit pins:",
        "Circuit 1: a                               |Circuit 2: b                               ",
        "-------------------------------------------|-------------------------------------------",
        "D                                          |G **Mismatch**                             ",
        "Cell pin lists are equivalent.",
        "Final result: Circuits match uniquely.",
    ])
    console = "Final result: \nCircuits match uniquely.\n.\nLVS Done.\n"
    r = lvs.LvsResult(Path("x.gds"), "a", Path("x.spice"), "b")
    lvs.parse_netgen(report, console, r)
    assert r.reasons
    assert any("cut short" in x for x in r.reasons)
