"""Guard-ring check: intact rings pass; a removed or gapped ring fails with the reason."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import ring_gapped  # noqa: E402
import ring_removed  # noqa: E402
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


def test_cli_exit_codes():
    gds, top = testcell.build()
    assert subprocess.run([sys.executable, "-m", "pgflow.ringcheck", str(gds), top], cwd=REPO).returncode == 0
    gds, top = ring_gapped.build("M1", "all")
    p = subprocess.run([sys.executable, "-m", "pgflow.ringcheck", str(gds), top], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "open" in p.stdout
