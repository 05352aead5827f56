"""pgflow.ngspice: parses good decks, fails closed on bad ones, always one thread.

Every deck is a template in tests/cases/runner_*.spice (one deck per file), rendered here."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from pgflow import ngspice, paths
from pgflow.ngspice import NgspiceError

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from _decks import render  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
DEV = f"@m.xm1.m{NFET}"


# ----------------------------------------------------------------- fixtures (spice_kit lives in tests/conftest.py)



@pytest.fixture
def run_root(request) -> Path:
    """build/tests/<module>/<test>/: parent of this test's run folders (all run output under build/)."""
    d = paths.BUILD / "tests" / Path(request.node.fspath).stem / re.sub(r"[^\w.-]", "_", request.node.name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def nfet_deck(corner="tt", model=NFET, extra_ctrl="", extra_dot=""):
    return render("runner_nfet", LIB=ngspice.lib_line(corner), MODEL=model, DEV=DEV,
                  WRDATA=ngspice.wrdata_lines("iv.txt", ["i(vd)"]), EXTRA_CTRL=extra_ctrl, EXTRA_DOT=extra_dot)


def resistor_deck(volts=1, extra_ctrl=""):
    """V1 (volts) across 1 kohm, op, print v(a); extra_ctrl goes right after the op."""
    return render("runner_resistor", V=volts, EXTRA_CTRL=extra_ctrl)


# ----------------------------------------------------------------- with the kit

def test_good_deck_parses(spice_kit, run_root):
    r = ngspice.run(nfet_deck(), run_root / "good", "good",
                    expect=[f"{DEV}[gm]", f"{DEV}[id]", "id_at_1v", "vg_at_10u"],
                    expect_files=["iv.txt"])
    gm, idop = r[f"{DEV}[gm]"], r[f"{DEV}[id]"]
    assert 1e-4 < gm < 1e-2 and 1e-6 < idop < 1e-3
    assert r["i(vd)"] == pytest.approx(-idop, rel=1e-3)     # op-point id == source current
    assert r["id_at_1v"] < 0 and 0.4 < r["vg_at_10u"] < 0.8
    t = r.wrdata("iv.txt")
    assert t.names == ["v-sweep", "i(vd)"] and len(t) == 33
    assert np.allclose(t["v-sweep"], np.linspace(0.2, 1.8, 33))
    assert np.all(np.diff(-t["i(vd)"]) > 0)                  # drain current rises with VGS
    # the print table holds the same numbers as the wrdata file
    assert np.allclose(r.vectors["i(vd)"], t["i(vd)"], rtol=1e-5)
    assert np.interp(1.0, t["v-sweep"], t["i(vd)"]) == pytest.approx(r["id_at_1v"], rel=1e-5)


def test_missing_model_fails(spice_kit, run_root):
    with pytest.raises(NgspiceError, match=r"(?i)unknown subckt"):
        ngspice.run(nfet_deck(model="sky130_fd_pr__nfet_bogus"), run_root / "r", "missing_model")


def test_missing_plain_model_fails(run_root):
    deck = render("runner_missing_plain_model")
    with pytest.raises(NgspiceError, match="(?i)find model|could not find"):
        ngspice.run(deck, run_root / "r", "missing_plain_model", spiceinit=None)


def test_failed_measure_fails(spice_kit, run_root):
    deck = nfet_deck(extra_ctrl="meas dc never find v(g) when i(vd)=-1")  # 1 A never reached
    with pytest.raises(NgspiceError, match="(?i)failed"):
        ngspice.run(deck, run_root / "r", "failed_meas", expect=["never"])


def test_num_threads_is_set_in_the_run(spice_kit, run_root):
    r = ngspice.run(nfet_deck(extra_ctrl="echo threads=$num_threads"), run_root / "r", "threads")
    assert re.search(r"^threads=1\s*$", r.stdout, re.M), r.stdout
    deck = r.deck_path.read_text().splitlines()
    i = next(i for i, ln in enumerate(deck) if ln.strip() == ".control")
    assert deck[i + 1] == "set num_threads=1"
    assert "set num_threads=1" in (r.run_dir / ".spiceinit").read_text()


# ----------------------------------------------------------------- without the kit

def test_num_threads_inserted_without_control_block():
    out = ngspice.ensure_num_threads(render("runner_no_control")).splitlines()
    assert out[-4:] == [".control", "set num_threads=1", ".endc", ".end"]
    out = ngspice.ensure_num_threads(render("runner_control_no_threads")).splitlines()
    assert out[out.index(".control") + 1] == "set num_threads=1"
    assert sum("num_threads" in ln for ln in out) == 1
    with pytest.raises(ValueError, match="num_threads=4"):
        ngspice.ensure_num_threads(render("runner_threads4"))


def test_dot_meas_without_control_block(run_root):
    r = ngspice.run(render("runner_divider"), run_root / "r", "divider", expect=["vb_half"], spiceinit=None)
    assert r["vb_half"] == pytest.approx(0.25, rel=1e-9)


def test_singular_matrix_fails(run_root):
    with pytest.raises(NgspiceError, match="(?i)singular"):
        ngspice.run(render("runner_singular"), run_root / "r", "singular", spiceinit=None)


def test_missing_vector_fails(run_root):
    with pytest.raises(NgspiceError):
        ngspice.run(render("runner_novector"), run_root / "r", "novector", spiceinit=None)


def test_title_with_trigger_word_is_not_an_error(run_root):
    r = ngspice.run(render("runner_title", EXTRA_CTRL=""), run_root / "r", "title", spiceinit=None)
    assert np.allclose(r.vectors["v(a)"], [0, 0.5, 1.0])
    deck = render("runner_title", EXTRA_CTRL="echo Error: real one")
    with pytest.raises(NgspiceError, match="real one"):
        ngspice.run(deck, run_root / "r2", "title2", spiceinit=None)


def test_missing_expected_measure_fails(run_root):
    deck = resistor_deck()
    with pytest.raises(NgspiceError, match="nosuch"):
        ngspice.run(deck, run_root / "r", "noexpect", expect=["v(a)", "nosuch"], spiceinit=None)


def test_run_folder_rules(run_root, tmp_path):
    deck = resistor_deck()
    with pytest.raises(ValueError, match="build"):
        ngspice.run(deck, tmp_path / "x", "outside", spiceinit=None)
    foreign = run_root / "foreign"
    foreign.mkdir(exist_ok=True)
    (foreign / "somebody_elses.txt").write_text("x")
    with pytest.raises(NgspiceError, match="did not write"):
        ngspice.run(deck, foreign, "foreign", spiceinit=None)
    # a folder of ours is wiped: no stale output survives into the next run
    own = run_root / "own"
    ngspice.run(resistor_deck(extra_ctrl=ngspice.wrdata_lines("stale.txt", ["v(a)"])),
                own, "first", spiceinit=None)
    assert (own / "stale.txt").exists()
    ngspice.run(deck, own, "second", spiceinit=None)
    assert not (own / "stale.txt").exists() and not (own / "first.sp").exists()


def test_run_many_order_and_failures(run_root):
    jobs = [(resistor_deck(k), run_root / f"r{k}", f"r{k}") for k in range(1, 6)]
    res = ngspice.run_many(jobs, workers=3, spiceinit=None)
    assert [r["v(a)"] for r in res] == [1.0, 2.0, 3.0, 4.0, 5.0]
    with pytest.raises(ValueError, match="share a run folder"):
        ngspice.run_many([jobs[0], (jobs[1][0], jobs[0][1], "dup")], workers=2)
    bad = jobs[:2] + [(render("runner_missing_plain_model"), run_root / "bad", "bad")]
    with pytest.raises(NgspiceError, match=r"1 of 3 .*\n.*\[bad\]"):
        ngspice.run_many(bad, workers=3, spiceinit=None)
    # keep_going: the good runs' results stay, the failed one is its NgspiceError, in job order
    kept = ngspice.run_many(bad, workers=3, spiceinit=None, keep_going=True)
    assert [r["v(a)"] for r in kept[:2]] == [1.0, 2.0]
    assert isinstance(kept[2], NgspiceError) and "bad" in str(kept[2])


def test_wrdata_round_trip_and_complex(run_root):
    p = ngspice.write_wrdata(run_root / "t.txt", {"v-sweep": [0.0, 0.5, 1.0], "i(vd)": [1e-9, -2e-6, 3.5e-3]})
    t = ngspice.read_wrdata(p)
    assert t.names == ["v-sweep", "i(vd)"]
    assert np.allclose(t["i(vd)"], [1e-9, -2e-6, 3.5e-3])
    deck = render("runner_rc_ac", WRDATA=ngspice.wrdata_lines("ac.txt", ["v(b)"]))
    r = ngspice.run(deck, run_root / "ac", "ac", expect_files=["ac.txt"], spiceinit=None)
    t = r.wrdata("ac.txt")
    f, vb = t["frequency"], t["v(b)"]
    assert np.allclose(vb, 1 / (1 + 2j * np.pi * f * 1e-6), rtol=1e-5)
    assert np.allclose(r.vectors["v(b)"], vb, rtol=1e-5)
    bad = run_root / "bad.txt"
    bad.write_text(" a b\n 1 2\n 3\n")
    with pytest.raises(NgspiceError, match="ragged"):
        ngspice.read_wrdata(bad)
    with pytest.raises(NgspiceError, match="not written"):
        ngspice.read_wrdata(run_root / "nothing.txt")


def test_lib_line(spice_kit):
    assert ngspice.lib_line("ss") == f".lib {ngspice.paths.SPICE_LIB} ss"
    with pytest.raises(ValueError, match="unknown corner"):
        ngspice.lib_line("typical")
