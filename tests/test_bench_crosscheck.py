"""The maps' benches: every figure at a code point agrees with its independent method, faults are caught.

At one code point (maps.point_figures: every bench the maps run at their check points) the
twins of mapsolve.POINT_CHECKS must agree:
  Leq, Rloss at f0  current-driven (map_zin100) vs voltage-driven (map_vdrive)    Leq 2 %, Rloss
                                                                                  0.2 ohm + 1 %
  SRF               the wideband current-driven sweep (map_zin_wide) vs the       2 %
                    voltage-driven one (both read in a dense sweep)
  Idd               the op of map_zin_wide vs the kick's settled supply current   2 %
                    (map_kick); both count the core's VDD and the bias emulation's VDDB
map_vdrive imposes a voltage and reads the current; the others impose a current and read the
voltage (an S11 from the same kind of .ac solve would not be an independent method).

Faults that must be caught (planted in the deck text of one bench, same DUT and code point):
  * the probe current injected with the wrong sign, and twice its value (map_zin100);
  * the current sense reversed (map_vdrive);
  * an Idd that leaves the bias branches out (map_zin_wide's op counting the core's VDD only).
Known answer: the same benches on an ideal series R-L || C "DUT" (tests/cases/known_answer_dut.spice)
with its pins in a shuffled order give the analytic Leq, Rloss, SRF, Idd, and a stable port.
Unit checks (no ngspice) of the helpers the maps reuse from benches.py: Leq = Im Z / omega, the
SRF pick (the highest DOWNWARD crossing, refined inside the coarse bracket).
"""
from __future__ import annotations

import math
import string
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import benches as B  # noqa: E402
import dut as D  # noqa: E402
import maps  # noqa: E402
import mapsolve as M  # noqa: E402

from pgflow import paths  # noqa: E402

TB = paths.BUILD / "tests" / "test_bench_crosscheck"
CORNER, SUPPLY = "tt", "1.8"

# the ideal known-answer DUT: series R-L from in to vss, C across it, a resistor for Idd
KNOWN_DUT = D.CASES / "known_answer_dut.spice"
G_R, G_L, G_C, G_RDD = 2.0, 60e-9, 0.1e-12, 900.0
G_PINS = ["vbp", "vss", "in", "ibb", "vdd", "vtn", "vb2", "vbn6", "band", "vg3", "vtp", "vbn1"]   # not the yaml order

FAULTS = {   # name: (case, text, replacement, the figure it corrupts)
    "zin100_wrong_sign": ("zin100", "IAC 0 in dc 0 ac 1", "IAC in 0 dc 0 ac 1", "leq_nH"),
    "zin100_factor_2": ("zin100", "IAC 0 in dc 0 ac 1", "IAC 0 in dc 0 ac 2", "leq_nH"),
    "vdrive_sense_reversed": ("vdrive", "VSNS p in dc 0", "VSNS in p dc 0", "leq_nH_vdrive"),
    "op_leaves_bias_out": ("zin_wide", "let idd_a = -i(vdd) - i(vddb)", "let idd_a = -i(vdd)", "idd_mA"),
}


def z_golden(f):
    w = 2 * np.pi * np.asarray(f, float)
    return 1.0 / (1.0 / (G_R + 1j * w * G_L) + 1j * w * G_C)


def srf_golden() -> float:
    return math.sqrt(1.0 / (G_L * G_C) - (G_R / G_L) ** 2) / (2 * math.pi)


def golden_netlist(path: Path) -> Path:
    vals = dict(PINS=" ".join(G_PINS), R=repr(G_R), L=repr(G_L), C=repr(G_C), RDD=repr(G_RDD))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(string.Template(KNOWN_DUT.read_text()).substitute(vals))
    return path


def condition(netlist: Path, root: Path, faults: dict | None = None) -> maps.Condition:
    spec = D.load_spec()
    codes, _ = maps.codes_of(D.load(netlist))
    return maps.Condition(CORNER, SUPPLY, spec=spec, netlist=netlist, codes=codes, root=root, faults=faults)


def core_code() -> dict:
    """A code point in the middle of the code ranges (nothing here depends on the sizing)."""
    codes, _ = maps.codes_of(D.load(D.NETLIST))
    return dict(band=codes["bands"][0], trim=0.0, c1=math.sqrt(codes["c1_min"] * codes["c1_max"]),
                c2=math.sqrt(codes["c2_min"] * codes["c2_max"]))


def _fault_figure(name: str) -> dict:
    case, old, new, fig = FAULTS[name]
    cond = condition(D.NETLIST, TB / name, {case: (old, new)})
    c = core_code()
    c1, c2, trim = maps.snap([c["c1"], c["c2"], c["trim"]])
    cps = [(0.0, "0", c["band"], trim, c1, c2)]
    if case == "zin100":
        res, _ = cond.zin_lines([(c["band"], trim, c1, [c2])], "point_zin100")
        return dict(leq_nH=float(res[0][2][0]), rloss_ohm=float(res[0][1][0]))
    if case == "vdrive":
        inv = {0.0: dict(c2_lo=c2, c2_m=c2, c2_0=c2, c2_p=c2, c2_hi=c2, c2_at_r_min=c2, c2_at_r_max=c2)}
        vd, _ = cond.step_vdrive({0.0: dict(band=c["band"], trim=trim, c1=c1)}, inv, cps)
        return dict(leq_nH_vdrive=vd[0.0]["0"]["leq_nH"], rloss_ohm_vdrive=vd[0.0]["0"]["rloss_ohm"])
    w = cond.step_wide(cps)[0]
    return dict(idd_mA=w["idd_mA"], idd_core_mA=w["idd_core_mA"])


@pytest.fixture(scope="module")
def runs(spice_kit, flow):       # flow: the committed netlist (its first step) exists
    from concurrent.futures import ThreadPoolExecutor
    golden = golden_netlist(TB / "golden" / "known_answer_dut.spice")
    with ThreadPoolExecutor(max_workers=2) as ex:
        g = ex.submit(maps.point_figures, condition(golden, TB / "golden"), 1, 0.0, 1e-12, 1e-12)
        c = ex.submit(lambda: maps.point_figures(condition(D.NETLIST, TB / "core"), **core_code()))
        f = {n: ex.submit(_fault_figure, n) for n in FAULTS}
        return dict(golden=g.result(), core=c.result(), faults={n: x.result() for n, x in f.items()})


# ----------------------------------------------------------------------------- the cross-check
def test_crosscheck_core_at_a_code_point(runs):
    figs = runs["core"]
    print("core at " + ", ".join(f"{k}={v:.4g}" for k, v in core_code().items()) + ": "
          + ", ".join(f"{k}={figs[k]:.6g}" for c in M.POINT_CHECKS for k in (c.main, c.second)))
    assert M.crosscheck(figs, M.POINT_CHECKS) == []
    # the wideband sweep's own reading at f0 and the op of map_zin100 agree too
    assert figs["leq_nH_wide"] == pytest.approx(figs["leq_nH"], rel=1e-3)
    assert figs["idd_mA_zin100"] == pytest.approx(figs["idd_mA"], rel=1e-6)


# ----------------------------------------------------------------------------- planted faults
def _bad(runs, name):
    good = runs["core"]
    bad = dict(good, **runs["faults"][name])
    return good, bad, {x.split(":")[0] for x in M.crosscheck(bad, M.POINT_CHECKS)}


def test_wrong_sign_injection_is_caught(runs):
    good, bad, fails = _bad(runs, "zin100_wrong_sign")
    assert bad["leq_nH"] == pytest.approx(-good["leq_nH"], rel=1e-5)
    assert bad["rloss_ohm"] == pytest.approx(-good["rloss_ohm"], rel=1e-5, abs=1e-6)
    assert "leq_nH" in fails


def test_factor_2_is_caught(runs):
    good, bad, fails = _bad(runs, "zin100_factor_2")
    assert bad["leq_nH"] == pytest.approx(2 * good["leq_nH"], rel=1e-5)
    assert "leq_nH" in fails


def test_reversed_current_sense_in_vdrive_is_caught(runs):
    good, bad, fails = _bad(runs, "vdrive_sense_reversed")
    assert bad["leq_nH_vdrive"] == pytest.approx(-good["leq_nH_vdrive"], rel=1e-5)
    assert "leq_nH" in fails


def test_idd_that_leaves_the_bias_branches_out_is_caught(runs):
    """Idd counting the core's VDD only (the bias emulation's VDDB left out) must disagree with the
    kick's settled supply current, which counts both."""
    good, bad, fails = _bad(runs, "op_leaves_bias_out")
    assert bad["idd_mA"] == pytest.approx(good["wide"]["idd_core_mA"], rel=1e-6)
    assert bad["idd_mA"] < good["idd_mA"]
    assert "idd_mA" in fails


# ----------------------------------------------------------------------------- known answer
def test_known_answer_dut(runs):
    """Every bench on the ideal R-L || C DUT (pins shuffled) gives the analytic figures; Idd is the
    DUT's VDD / RDD plus the bias emulation's ideal currents (every replica's current comes from
    VDDB; the trim references carry 0 at trim 0)."""
    spec = D.load_spec()
    figs = runs["golden"]
    _, _, f0 = maps.targets_of(spec)
    z0 = complex(z_golden(f0))
    leq, rl, srf = z0.imag / (2 * math.pi * f0) * 1e9, z0.real, srf_golden() / 1e9
    for k in ("leq_nH", "leq_nH_vdrive", "leq_nH_wide"):
        assert figs[k] == pytest.approx(leq, rel=1e-5), k
    for k in ("rloss_ohm", "rloss_ohm_vdrive", "rloss_ohm_wide"):
        assert abs(figs[k] - rl) <= 1e-3, (k, figs[k], rl)
    for k in ("srf_GHz", "srf_GHz_vdrive"):
        assert figs[k] == pytest.approx(srf, rel=1e-4), k
    design = D.load(TB / "golden" / "known_answer_dut.spice").design
    idd_core = float(SUPPLY) / G_RDD * 1e3
    # each replica's reference current (a sink's reference is its whole current; trims carry 0 here)
    idd_bias = sum(float(r.values.get("I", r.values.get("ITOT", 0.0))) for r in D.bias_replicas(spec, design)) * 1e3
    assert idd_bias > 0
    assert figs["wide"]["idd_core_mA"] == pytest.approx(idd_core, rel=1e-5)
    for k in ("idd_mA", "idd_mA_kick", "idd_mA_zin100"):
        assert figs[k] == pytest.approx(idd_core + idd_bias, rel=1e-5), k
    assert (figs["fit_open"], figs["fit_50"], figs["kick_open"], figs["kick_50"]) == (True, True, True, True)
    assert M.crosscheck(figs, M.POINT_CHECKS) == []


# ----------------------------------------------------------------------------- unit checks (no ngspice)
def test_leq_is_im_z_over_omega():
    for L in (10e-9, 60e-9):
        z = complex(3.0, 2 * math.pi * 1e8 * L)
        assert B.leq_nH(z, 1e8) == pytest.approx(L * 1e9, rel=1e-12)   # not /f, not /(pi f)


def test_srf_is_the_highest_downward_crossing():
    f = np.logspace(7, math.log10(5e9), 301)
    # Im Z: + up to 0.5 GHz, - to 0.8 GHz, + to 2 GHz, - above: crossings down 0.5, up 0.8, down 2.0
    im = np.where(f < 0.5e9, 1.0, np.where(f < 0.8e9, -1.0, np.where(f < 2e9, 1.0, -1.0))) * (1 + f / 1e9)
    srf = B.srf_hz(f, 1.0 + 1j * im)
    assert 1.9e9 < srf <= 2.0e9 * 1.03            # not 0.5 GHz (the lowest), not 0.8 GHz (upward)
    with pytest.raises(B.BenchError):
        B.srf_hz(f, 1.0 + 1j * np.ones_like(f))     # never capacitive: no SRF, no number


def test_srf_refinement_stays_inside_the_coarse_bracket():
    """The refined SRF is the downward crossing of the fine sweep inside the two coarse points
    around the coarse crossing; a fine sweep that misses the bracket or has no crossing there fails."""
    fc = np.logspace(7, math.log10(5e9), 271)
    f_true = 1.2345e9
    zc = 1.0 + 1j * (f_true - fc) / 1e9
    ff = np.linspace(f_true / 1.03, f_true * 1.03, 301)
    zf = 1.0 + 1j * (f_true - ff) / 1e9
    assert B.srf_refined_hz((fc, zc), (ff, zf), "t") == pytest.approx(f_true, rel=1e-7)
    with pytest.raises(B.BenchError, match="does not cover"):
        B.srf_refined_hz((fc, zc), (ff * 1.1, zf), "t")
    with pytest.raises(B.BenchError, match="no downward crossing"):
        B.srf_refined_hz((fc, zc), (ff, 1.0 + 1j * np.ones_like(ff)), "t")
