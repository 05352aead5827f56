"""PEX gate (pgflow.pex): Magic C-only and R+C extraction of the flattened testcell give a
netlist whose last .subckt is the top cell with its pins and devices and > 0 parasitic caps,
and ngspice (kit models, tt, one thread) loads it and solves an operating point."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

from layout import testcell
from pgflow import netlist, ngspice, paths, pex
from pgflow.paths import BUILD

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from _decks import render  # noqa: E402

PINS = {"D", "G", "S", "VSS", "CTOP", "CBOT"}
DEVICES = {"sky130_fd_pr__nfet_01v8": 2, "sky130_fd_pr__cap_mim_m3_1": 1}   # nf=2 -> two fingers


@pytest.fixture(scope="module")
def kit():
    """Kit files and tools for PEX; FAILS (never skips) with 'nokit' when absent."""
    missing = [str(p) for p in (paths.MAGICRC, paths.SPICE_LIB) if not p.is_file()]
    missing += [t for t in ("magic", "ngspice") if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


@pytest.fixture(scope="module")
def gds(kit):
    g, top = testcell.build()
    return g, top


@pytest.fixture(scope="module")
def pex_c(gds):
    g, top = gds
    r = pex.pex(g, top, "c")
    assert r.ok, r.summary()
    return r


@pytest.fixture(scope="module")
def pex_rc(gds):
    g, top = gds
    r = pex.pex(g, top, "rc")
    assert r.ok, r.summary()
    return r


def bias_deck(spice: Path, ports: list[str]) -> str:
    """tests/cases/pex_load_testcell.spice: the extracted top in ITS pin order; D=G=0.9 V, S=VSS=0, 1 V on the MiM."""
    v = {"D": 0.9, "G": 0.9, "S": 0.0, "VSS": 0.0, "CTOP": 1.0, "CBOT": 0.0}
    return render("pex_load_testcell", NETLIST_NAME=spice.name, LIB=ngspice.lib_line("tt"), NETLIST=spice,
                  PORTS=" ".join(ports), SOURCES="\n".join(f"V{p} {p} 0 {v[p.upper()]}" for p in ports))


def check_netlist(r):
    assert r.spice == BUILD / "testcell" / ("testcell.pex.spice" if r.mode == "c" else "testcell.pex_rc.spice")
    blocks = netlist.read_subckts(r.spice)
    assert blocks[-1].name == "testcell"
    assert {p.upper() for p in blocks[-1].ports} == PINS
    assert r.devices == DEVICES, r.devices
    assert r.caps > 0
    text = r.spice.read_text()
    assert "ext2spice lvs" not in (r.run_dir / f"pex_{r.mode}.tcl").read_text()
    assert "sky130_fd_pr__nfet_01v8" in text and " w=2 l=0.15" in text   # um, model scale 1u


def test_pex_c(pex_c):
    check_netlist(pex_c)
    assert pex_c.resistors == 0


def test_pex_rc(pex_rc):
    check_netlist(pex_rc)
    assert pex_rc.resistors > 0


@pytest.mark.parametrize("which", ["c", "rc"])
def test_pex_loads_in_ngspice(which, pex_c, pex_rc):
    r = pex_c if which == "c" else pex_rc
    res = ngspice.run(bias_deck(r.spice, r.ports), BUILD / "testcell" / f"test_pex_ngspice_{which}",
                      f"pexload_{which}", expect=["idrain"])
    # W/L = 4/0.15 at Vgs = Vds = 0.9 V: tens to hundreds of uA, and certainly not 0
    assert 10e-6 < res["idrain"] < 2e-3, res.measures


def test_pex_generic_load_check(pex_c):
    d = BUILD / "testcell" / "test_pex_generic"
    r = pex.pex(pex_c.gds, "testcell", "c", out_dir=d, run_dir=d / "pex")
    assert r.ok, r.summary()
    pex.load_check(r, run_dir=d / "ngspice")
    assert r.ok, r.summary()


def test_pex_wrong_top_fails(gds):
    g, _ = gds
    r = pex.pex(g, "no_such_top", "c", out_dir=BUILD / "no_such_top", run_dir=BUILD / "no_such_top" / "pex")
    assert not r.ok and r.reasons
    assert r.spice is None


def test_pex_missing_gds_fails(kit):
    r = pex.pex(BUILD / "no_such_cell" / "no_such_cell.gds", "no_such_cell", "c")
    assert not r.ok and any("GDS not found" in x for x in r.reasons)


# ---- Magic's per-finger warning of a MOS capacitor (drain = source): accepted by COUNT only ----------
_MOSCAP_NET = """.subckt top a b vss
X0 vss g vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
X1 vss.t1 g vss.t2 vss sky130_fd_pr__nfet_01v8 w=10 l=4
X2 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vss 1f
.ends
"""


@pytest.mark.parametrize("printed,accepted", [(2, True), (1, False), (3, False)])
def test_shorted_device_warnings_accepted_only_at_their_count(tmp_path, printed, accepted):
    """Two MOS-capacitor fingers (one with its drain / source on two R+C sub-nodes of one net): a
    console saying 2 warnings is accepted; 1 or 3 (one short of, one past the fingers) stays a failure."""
    sp = tmp_path / "top.spice"
    sp.write_text(_MOSCAP_NET)
    assert pex.shorted_fets(sp, "top") == 2
    console = f"top: {printed} warnings\nTotal of {printed} warnings.\n"
    res = pex.PexResult(gds=tmp_path / "x.gds", top="top", mode="rc")
    res.reasons = [f"magic printed: top: {printed} warnings", f"magic printed: Total of {printed} warnings.",
                   "magic printed: something else"]
    pex.accept_shorted_device_warnings(console, sp, res)
    left = [r for r in res.reasons if "warnings" in r]
    assert (not left) == accepted
    assert "magic printed: something else" in res.reasons        # never dropped
    assert res.accepted_warnings == (2 if accepted else 0)


@pytest.mark.parametrize("name,ok", [("vss_1", True), ("vss; quit", False)])
def test_rc_ignore_takes_net_names_only(name, ok):
    r = pex.pex(BUILD / "nowhere.gds", "top", "rc", rc_ignore=(name,))
    assert not r.ok                                   # no GDS in either case ...
    assert any(x.startswith("rc_ignore") for x in r.reasons) != ok    # ... the name alone is refused
