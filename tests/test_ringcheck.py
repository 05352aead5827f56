"""Guard-ring check: intact rings pass; a removed or gapped ring fails with the reason; a
licon-free stretch of the ring at the 1.0 um limit passes and 5 nm more fails (around an nfet
and around a MiM); the full sign-off test cell gyrator_core_v1 (the old core) with its guard
rings left out fails, and the same cell drawn with them passes (tests/test_gyrator_core_layout.py)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import core_ring_removed  # noqa: E402
import ring_gapped  # noqa: E402
import ring_licon_gap  # noqa: E402
import ring_removed  # noqa: E402
from layout import gyrator_core_v1 as G  # noqa: E402
from layout import primitives as P  # noqa: E402
from layout import testcell  # noqa: E402
from pgflow.paths import REPO  # noqa: E402
from pgflow.ringcheck import check_layout, check_rings  # noqa: E402


def test_intact_rings_pass():
    gds, top = testcell.build()
    r = check_rings(gds, top)
    assert r.ok, r.summary()
    assert r.checked == {"nfet diffusion": 1, "capm": 1}


def test_removed_rings_fail():
    gds, top = ring_removed.build()
    r = check_rings(gds, top)
    assert not r.ok
    assert len(r.reasons) == 2 and all("missing" in x for x in r.reasons), r.reasons


def test_gapped_fet_ring_fails():
    gds, top = ring_gapped.build("M1", "all")
    r = check_rings(gds, top)
    assert not r.ok
    assert len(r.reasons) == 1 and "nfet" in r.reasons[0] and "open" in r.reasons[0], r.reasons


def test_gapped_mim_ring_fails():
    gds, top = ring_gapped.build("C1", "all")
    r = check_rings(gds, top)
    assert not r.ok
    assert len(r.reasons) == 1 and "capm" in r.reasons[0] and "open" in r.reasons[0], r.reasons


def test_met1_only_gap_fails():
    gds, top = ring_gapped.build("M1", "met1")
    r = check_rings(gds, top)
    assert not r.ok
    assert len(r.reasons) == 1 and "met1 ring" in r.reasons[0], r.reasons


@pytest.mark.parametrize("ring, stretch_nm, ok", [
    ("M1", 1000, True), ("M1", 1005, False), ("C1", 1000, True), ("C1", 1005, False),
], ids=["nfet-ring-1.000-at-limit", "nfet-ring-1.005-past", "mim-ring-1.000-at-limit", "mim-ring-1.005-past"])
def test_licon_gap_limit(ring, stretch_nm, ok):
    """max_licon_gap = 1.0 um (inclusive): the longest licon-free stretch of the ring is planted."""
    gds, top = ring_licon_gap.build(ring, stretch_nm)
    r = check_rings(gds, top)
    assert r.checked == {"nfet diffusion": 1, "capm": 1}
    if ok:
        assert r.ok, r.summary()
    else:
        kind = "nfet" if ring == "M1" else "capm"
        assert not r.ok and len(r.reasons) == 1, r.reasons
        assert kind in r.reasons[0] and "licon-free stretch longer than 1.0 um" in r.reasons[0], r.reasons


@pytest.mark.parametrize("which", ["all", "n"])
def test_core_with_guard_rings_left_out_fails(which):
    """The full test cell gyrator_core_v1 (the old core, not the small testcell): every device
    whose ring was left out is reported 'guard ring missing', and only those."""
    d = G.load()
    n_parts = sum(len(G._parts(f)) for f in d.fets.values() if f.kind == "n")
    gds, top = core_ring_removed.build(which)
    r = check_rings(gds, top)
    assert r.checked == {"nfet diffusion": n_parts, "capm": len(d.caps)}, r.summary()
    assert not r.ok
    assert all("guard ring missing" in x for x in r.reasons), r.reasons
    nfets = [x for x in r.reasons if x.startswith("nfet diffusion")]
    caps = [x for x in r.reasons if x.startswith("capm")]
    assert len(nfets) == n_parts
    assert len(caps) == (len(d.caps) if which == "all" else 0)


def test_ntap_ring_is_not_a_ptap_ring():
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ntap_around_nfet")
    f = P.nfet(ly, 1.0, 0.15, nf=1).place(top, 0, 0)
    ring = P.ntap_ring(ly, f.bbox().enlarged(300, 300))
    ring.cell.shapes(P.layer_index(ly, "nwell")).clear()   # an n+ tap ring, no well over the fet
    ring.place(top, 0, 0)
    r = check_layout(ly, "ntap_around_nfet")
    assert not r.ok and any("psdm" in x for x in r.reasons), r.reasons


def test_nothing_to_check_fails_closed():
    ly = kdb.Layout()
    ly.create_cell("empty")
    r = check_layout(ly, "empty")
    assert not r.ok and "nothing was checked" in r.reasons[0]
    assert not check_layout(ly, "absent").ok
    assert not check_rings(REPO / "build" / "no_such.gds", "x").ok


def test_ring_limit_comes_from_the_named_spec():
    """The licon-gap limit is read from the spec's ring row; a spec that is not there fails the
    check closed (pgflow.signoff names the spec a test cell such as gyrator_core_v1 is held to)."""
    gds, top = testcell.build()
    r = check_rings(gds, top, spec=REPO / "spec" / "gyrator_core.yaml")
    assert r.ok, r.summary()
    r = check_rings(gds, top, spec=REPO / "build" / "no_such_spec.yaml")
    assert not r.ok and "no licon-gap limit" in r.reasons[0], r.reasons
    assert check_rings(gds, top, max_licon_gap=1.0, spec=REPO / "build" / "no_such_spec.yaml").ok


def test_cli_exit_codes():
    gds, top = testcell.build()
    assert subprocess.run([sys.executable, "-m", "pgflow.ringcheck", str(gds), top], cwd=REPO).returncode == 0
    gds, top = ring_gapped.build("M1", "all")
    p = subprocess.run([sys.executable, "-m", "pgflow.ringcheck", str(gds), top], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "open" in p.stdout
