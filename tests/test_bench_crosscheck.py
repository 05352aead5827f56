"""gyrator_core benches: every figure agrees with its independent method, and faults are caught.

Cross-check (benches.CHECKS; schematic view, tt, 1.8 V here; every view / corner / supply in
tests/test_flow_gyrator_core.py):
  Leq   zin_ac vs zin_vdrive and zin_tran      relative, benches.LEQ_REL_TOL (2 %)
  Rloss zin_ac vs zin_vdrive and zin_tran      absolute: |dR| <= RLOSS_ABS_TOL_OHM (0.2 ohm)
                                               + RLOSS_REL_TOL (1 %) of |Rloss(zin_ac)|
  SRF   zin_ac vs zin_vdrive (both refined)    relative, SRF_REL_TOL (2 %)
  Idd   idd_op vs zin_vdrive's own op and      relative, IDD_REL_TOL (2 %); all count the core's
        zin_tran (whole-period mean)           VDD and the bias emulation's VDDB
zin_ac imposes a current and reads the voltage; zin_vdrive imposes a voltage and reads the current
(an S11 from the same kind of .ac solve is not an independent method); zin_tran is a transient.
The figures come from build/gyrator_core/figures.json when it is newer than the schematic
netlist and every bench input (templates, bench code, design and spec yaml) and was made from
that netlist; otherwise the four benches run here (tt / 1.8 V only) on the flow's netlist, or -
when that is missing or stale - on a netlist this test makes from xschem/gyrator_core.sch with
pgflow.xschem.  The fault copies below always run (in the same batch).

Faults that must be caught (planted in copies of the rendered decks, same DUT):
  * current injected with the wrong sign (zin_ac), current sense reversed (zin_vdrive, zin_tran);
  * a factor of 2 in the probe current (zin_ac);
  * an Idd that leaves the bias branches out (idd_op counting the core's VDD only);
  * unit tests: the 2 pi in Leq, min/max confusion in the SRF pick (highest DOWNWARD crossing,
    not the lowest one, not an upward one, refined inside the coarse bracket) and in the supply
    current (mean over whole periods, not the peak; the bias supply included).
Limits (unit tests of benches.crosscheck, no ngspice): for every tolerance a deviation just past
the limit fails and one just inside passes, above and below the main figure; Rloss at 1 ohm: a
sign flip (-1 vs +1) and a factor 2 (2 vs 1) fail.
Known answer: the same benches on an ideal series R-L || C "DUT" (tests/cases/known_answer_dut.spice)
with its pins in a shuffled order must give the analytic Leq, Rloss, SRF and Idd.
"""
from __future__ import annotations

import json
import math
import os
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

from pgflow import ngspice, paths  # noqa: E402

TB = paths.BUILD / "tests" / "test_bench_crosscheck"
CORNER, SUPPLY = "tt", "1.8"
WORKERS = min(6, len(os.sched_getaffinity(0)))

# the ideal known-answer DUT (tests/cases/known_answer_dut.spice): series R-L from in to vss,
# C across it, a resistor for Idd
KNOWN_DUT = B.CASES / "known_answer_dut.spice"
G_R, G_L, G_C, G_RDD = 2.0, 60e-9, 0.1e-12, 900.0
G_PINS = ["vbp", "vss", "in", "vdd", "vbc", "vb2", "vbn6", "vbn1"]     # not the yaml order


# ----------------------------------------------------------------------------- helpers
def z_golden(f):
    w = 2 * np.pi * np.asarray(f, float)
    return 1.0 / (1.0 / (G_R + 1j * w * G_L) + 1j * w * G_C)


def srf_golden() -> float:
    return math.sqrt(1.0 / (G_L * G_C) - (G_R / G_L) ** 2) / (2 * math.pi)


def golden_netlist(path: Path) -> Path:
    """Render the known-answer DUT cell into `path`."""
    vals = dict(PINS=" ".join(G_PINS), R=repr(G_R), L=repr(G_L), C=repr(G_C), RDD=repr(G_RDD))
    text = string.Template(KNOWN_DUT.read_text()).substitute(vals)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def decks_for(netlist: Path, tag: str, spec, design, faults: dict[str, tuple[str, str, str]] | None = None,
              clean: bool = True) -> list[tuple]:
    """Jobs (deck, run folder, name, kwargs) of the four benches (clean) and of faulted copies
    (name -> (bench, old text, new text): the text must occur exactly once)."""
    jobs = []
    for b in B.BENCHES if clean else ():
        deck = B.render_bench(b, spec=spec, design=design, corner=CORNER, supply=SUPPLY, netlist_path=netlist)
        jobs.append((deck, TB / tag / b, b, B.run_kwargs(b)))
    for fname, (b, old, new) in (faults or {}).items():
        deck = B.render_bench(b, spec=spec, design=design, corner=CORNER, supply=SUPPLY, netlist_path=netlist)
        assert deck.count(old) == 1, f"fault {fname}: {old!r} not found exactly once in {b}"
        jobs.append((deck.replace(old, new), TB / tag / fname, fname, B.run_kwargs(b)))
    return jobs


def run_batch(groups: dict[str, list[tuple]]) -> dict[str, dict]:
    """Run every group's jobs in ONE run_many batch; results by group, then by run name.  A failed
    run is kept as its NgspiceError (the tests that need it fail with its message, the others run)."""
    flat = [(g, j) for g, jobs in groups.items() for j in jobs]
    res = ngspice.run_many([j for _, j in flat], workers=WORKERS, keep_going=True)
    out: dict[str, dict] = {g: {} for g in groups}
    for (g, j), r in zip(flat, res):
        out[g][j[2]] = r
    return out


def result_of(results: dict, name: str) -> ngspice.Result:
    r = results[name]
    if not isinstance(r, ngspice.Result):
        pytest.fail(f"ngspice run {name} failed: {r}", pytrace=False)
    return r


def figures_of(results: dict, spec, benches=B.BENCHES) -> dict:
    figs = {}
    for b in benches:
        figs.update(B.evaluate(b, result_of(results, b), spec))
    return figs


def with_fault(figs: dict, results: dict, fault: str, bench: str, spec) -> dict:
    bad = dict(figs)
    bad.update(B.evaluate(bench, result_of(results, fault), spec))
    return bad


def failing_checks(figs: dict) -> set[str]:
    return {f.split(":")[0] for f in B.crosscheck(figs)}


# ----------------------------------------------------------------------------- fixtures


@pytest.fixture(scope="module")
def inputs():
    return B.load_inputs()


def _inputs_mtime() -> float:
    files = list(B.TEMPLATE_FILES) + [B.SPEC_YAML, B.DESIGN_YAML, Path(B.__file__),
                                      REPO / "pgflow" / "ngspice.py"]
    return max(f.stat().st_mtime for f in files)


@pytest.fixture(scope="module")
def schematic_netlist(spice_kit, inputs):
    """The flow's schematic netlist when present and fresh, else one made here from the .sch."""
    spec, design = inputs
    flow = B.NETLISTS["schematic"]
    if flow.is_file():
        try:
            B.dut_ports(flow, design)
            return flow
        except B.BenchError:
            pass   # stale: make our own below
    from pgflow.xschem import netlist_sch
    sch = REPO / "xschem" / f"{B.CELL}.sch"
    r = netlist_sch(sch, lvs=False, run_dir=TB / "xschem_sim")
    assert r.ok, r.summary()
    return r.spice


FAULTS = {
    "ac_wrong_sign": ("zin_ac", "IAC 0 in dc 0 ac 1", "IAC in 0 dc 0 ac 1"),
    "ac_factor_2": ("zin_ac", "IAC 0 in dc 0 ac 1", "IAC 0 in dc 0 ac 2"),
    "vdrive_sense_reversed": ("zin_vdrive", "VSNS p in dc 0", "VSNS in p dc 0"),
    "tran_sense_reversed": ("zin_tran", "VSNS inj in dc 0", "VSNS in inj dc 0"),
    "op_leaves_bias_out": ("idd_op", "let idd_a = -i(vdd) - i(vddb)", "let idd_a = -i(vdd)"),
}


def reusable_figures(netlist: Path) -> dict | None:
    """schematic/tt/1.8 figures of build/gyrator_core/figures.json if it is newer than the
    netlist and every bench input and was made from this netlist; else None."""
    fj = B.BUILD / B.CELL / "figures.json"
    if not fj.is_file() or netlist != B.NETLISTS["schematic"]:
        return None
    try:
        data = json.loads(fj.read_text())
    except json.JSONDecodeError:
        return None
    meta = (data.get("meta") or {}).get("benches") or {}
    used = (meta.get("netlists") or {}).get("schematic", {}).get("path")
    figs = data.get("schematic", {}).get(CORNER, {}).get(SUPPLY, {})
    newer = fj.stat().st_mtime > max(netlist.stat().st_mtime, _inputs_mtime())
    if newer and used == str(netlist) and all(k in figs for k in B.MY_FIGURES):
        return figs
    return None


@pytest.fixture(scope="module")
def runs(spice_kit, inputs, schematic_netlist):
    """One batch: the known-answer DUT's four benches, the schematic's fault copies and - only
    when figures.json cannot be re-used - the schematic's four clean benches."""
    spec, design = inputs
    golden = golden_netlist(TB / "golden" / "known_answer_dut.spice")
    reuse = reusable_figures(schematic_netlist)
    groups = {"golden": decks_for(golden, "golden", spec, design),
              "schematic": decks_for(schematic_netlist, "schematic", spec, design, FAULTS, clean=reuse is None)}
    out = run_batch(groups)
    if reuse is not None:
        out["schematic_figures"] = ("figures.json", reuse)
    else:
        out["schematic_figures"] = ("ran here", figures_of(out["schematic"], spec))
    return out


@pytest.fixture(scope="module")
def schematic(runs):
    """(source, tt/1.8 V figures, results of the fault copies)."""
    source, figs = runs["schematic_figures"]
    return source, figs, runs["schematic"]


@pytest.fixture(scope="module")
def golden_runs(runs):
    return runs["golden"]


# ----------------------------------------------------------------------------- the cross-check
def test_crosscheck_schematic_tt_1v8(schematic):
    source, figs, _ = schematic
    fails = B.crosscheck(figs)
    print(f"schematic {CORNER}/{SUPPLY} V figures ({source}): "
          + ", ".join(f"{k}={figs[k]:.6g}" for k in B.MY_FIGURES if k in figs))
    if not fails or "missing" not in fails[0]:
        print("deviation (limit): " + ", ".join(f"{k} {d:.3g} ({lim:.3g})" for k, (d, lim) in B.deviations(figs).items()))
    assert not fails, f"methods disagree at schematic {CORNER}/{SUPPLY} V ({source}): {fails}"


# ----------------------------------------------------------------------------- planted faults
def test_wrong_sign_injection_is_caught(inputs, schematic):
    spec, _ = inputs
    _, good, res = schematic
    bad = with_fault(good, res, "ac_wrong_sign", "zin_ac", spec)
    assert bad["leq_100M_nH"] == pytest.approx(-good["leq_100M_nH"], rel=1e-5)
    assert bad["rloss_100M_ohm"] == pytest.approx(-good["rloss_100M_ohm"], rel=1e-5)
    assert {"leq_vdrive", "leq_tran"} <= failing_checks(bad), B.crosscheck(bad)


def test_factor_2_is_caught(inputs, schematic):
    spec, _ = inputs
    _, good, res = schematic
    bad = with_fault(good, res, "ac_factor_2", "zin_ac", spec)
    assert bad["leq_100M_nH"] == pytest.approx(2 * good["leq_100M_nH"], rel=1e-5)
    assert {"leq_vdrive", "leq_tran"} <= failing_checks(bad), B.crosscheck(bad)


def test_reversed_current_sense_in_vdrive_is_caught(inputs, schematic):
    spec, _ = inputs
    _, good, res = schematic
    bad = with_fault(good, res, "vdrive_sense_reversed", "zin_vdrive", spec)
    assert bad["leq_100M_nH_vdrive"] == pytest.approx(-good["leq_100M_nH_vdrive"], rel=1e-5)
    assert "leq_vdrive" in failing_checks(bad), B.crosscheck(bad)


def test_reversed_current_sense_in_tran_is_caught(inputs, schematic):
    spec, _ = inputs
    _, good, res = schematic
    bad = with_fault(good, res, "tran_sense_reversed", "zin_tran", spec)
    assert bad["leq_100M_nH_tran"] == pytest.approx(-good["leq_100M_nH_tran"], rel=1e-3)
    assert "leq_tran" in failing_checks(bad), B.crosscheck(bad)


def test_idd_that_leaves_the_bias_branches_out_is_caught(inputs, schematic):
    """idd_op counting the core's VDD only (the bias emulation's VDDB left out) must disagree
    with the transient, which counts both."""
    spec, _ = inputs
    _, good, res = schematic
    bad = with_fault(good, res, "op_leaves_bias_out", "idd_op", spec)
    assert bad["idd_mA"] == pytest.approx(good["idd_core_mA"], rel=1e-6)
    assert bad["idd_mA"] < good["idd_mA"]
    assert {"idd_tran", "idd_vdrive"} <= failing_checks(bad), B.crosscheck(bad)


# ----------------------------------------------------------------------------- known answer
def test_known_answer_dut(inputs, golden_runs):
    """Every bench on the ideal R-L || C DUT (pins shuffled) gives the analytic figures; Idd is
    the DUT's VDD / RDD plus the bias emulation's ideal currents (every replica's current comes
    from VDDB)."""
    spec, design = inputs
    f0 = B.f0_hz(spec)
    figs = figures_of(golden_runs, spec)
    z0 = complex(z_golden(f0))
    leq, rl, srf = z0.imag / (2 * math.pi * f0) * 1e9, z0.real, srf_golden() / 1e9
    for k in ("leq_100M_nH", "leq_100M_nH_vdrive"):
        assert figs[k] == pytest.approx(leq, rel=1e-5), k
    assert figs["leq_100M_nH_tran"] == pytest.approx(leq, rel=1e-3)
    for k, tol_ohm in (("rloss_100M_ohm", 1e-3), ("rloss_100M_ohm_vdrive", 1e-3), ("rloss_100M_ohm_tran", 0.02)):
        assert abs(figs[k] - rl) <= tol_ohm, (k, figs[k], rl)
    for k in ("srf_GHz", "srf_GHz_vdrive"):
        assert figs[k] == pytest.approx(srf, rel=1e-4), k
    idd_core = float(SUPPLY) / G_RDD * 1e3
    idd_bias = sum(float(r.values.get("I", 0.0)) for r in B.bias_replicas(spec, design)) * 1e3
    assert idd_bias > 0
    assert figs["idd_core_mA"] == pytest.approx(idd_core, rel=1e-5)
    assert figs["idd_mA"] == pytest.approx(idd_core + idd_bias, rel=1e-5)
    assert figs["idd_mA_tran"] == pytest.approx(idd_core + idd_bias, rel=1e-4)
    assert figs["idd_mA_vdrive"] == pytest.approx(idd_core + idd_bias, rel=1e-5)
    for fx in B.F_EXTRA:
        zx = complex(z_golden(fx))
        tag = f"{fx / 1e6:g}M"
        assert figs[f"leq_{tag}_nH"] == pytest.approx(zx.imag / (2 * math.pi * fx) * 1e9, rel=1e-4)
    assert B.crosscheck(figs) == []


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


def _synthetic_tran(z: complex, extra_v=None, f0: float = 1e8, extra_idd=None) -> ngspice.Table:
    """A zin_tran wrdata table as ngspice would write it: V(in) = 1.2 + Re(Z I), I = 20 uA cos,
    i(vdd) = -(2 mA + 0.5 mA sin + 0.3 mA cos 2wt) (the source delivers current), i(vddb) =
    -0.2 mA (the bias emulation's supply)."""
    tt = B.tran_times(f0)
    t = np.arange(tt["TSTART"], tt["TSTOP"] + 1e-3 * tt["TSTEP"], tt["TSTEP"])
    w = 2 * np.pi * f0
    i = 20e-6 * np.cos(w * t)
    v = 1.2 + 20e-6 * abs(z) * np.cos(w * t + np.angle(z))
    if extra_v is not None:
        v = v + extra_v(t)
    ivdd = -(2e-3 + 0.5e-3 * np.sin(w * t) + 0.3e-3 * np.cos(2 * w * t))
    if extra_idd is not None:
        ivdd = ivdd - extra_idd(t)
    ivddb = np.full_like(t, -0.2e-3)
    return ngspice.Table(["time", "v(in)", "i(vsns)", "i(vdd)", "i(vddb)"],
                         np.column_stack([t, v, i, ivdd, ivddb]))


def test_tran_evaluation_on_a_known_waveform():
    """Fourier over whole periods, sign conventions, and the supply current = the whole-period
    MEAN of the vdd + vddb current (2.2 mA here; the vdd peak is 2.8 mA and its minimum 1.2 mA;
    without the bias supply it would be 2.0 mA)."""
    f0 = 1e8
    z = complex(0.4, 2 * np.pi * f0 * 60e-9)
    out = B.eval_tran(_synthetic_tran(z), f0)
    assert out["leq_100M_nH_tran"] == pytest.approx(60.0, rel=1e-4)
    assert abs(out["rloss_100M_ohm_tran"] - 0.4) <= 1e-3
    assert out["idd_mA_tran"] == pytest.approx(2.2, rel=1e-9)
    # a transient still decaying in the kept window, or a large 3rd harmonic, fails closed
    T = 1 / f0
    t0 = B.tran_times(f0)["WSTART"]
    with pytest.raises(B.BenchError, match="not settled"):
        B.eval_tran(_synthetic_tran(z, lambda t: 2e-4 * np.exp(-(t - t0) / (5 * T)) * np.sin(2 * np.pi * f0 * t)), f0)
    with pytest.raises(B.BenchError, match="small-signal"):
        B.eval_tran(_synthetic_tran(z, lambda t: 1e-5 * np.cos(6 * np.pi * f0 * t)), f0)
    # a supply current that still moves (a relaxing or oscillating core) fails closed too:
    # +1 % of 2.2 mA over the kept window moves the halves' means 0.5 % apart
    ramp = lambda t: 0.022e-3 * (t - t0) / (B.TRAN["NMEAS"] * T)   # noqa: E731
    with pytest.raises(B.BenchError, match="not settled"):
        B.eval_tran(_synthetic_tran(z, extra_idd=ramp), f0)


# ---- the cross-check's limits: just past fails, just inside passes, above and below
MAIN = {"leq_100M_nH": 60.0, "rloss_100M_ohm": 1.0, "srf_GHz": 1.5, "idd_mA": 2.0}
PAST, INSIDE = 1.001, 0.999          # x the limit


def agreeing_figures(**main) -> dict:
    """Every figure of MY_FIGURES; every method equal to its main figure."""
    figs = {k: 1.0 for k in B.MY_FIGURES} | MAIN | main
    for c in B.CHECKS:
        figs[c.method] = figs[c.main]
    return figs


def test_the_named_tolerances():
    assert (B.LEQ_REL_TOL, B.SRF_REL_TOL, B.IDD_REL_TOL) == (0.02, 0.02, 0.02)
    assert (B.RLOSS_ABS_TOL_OHM, B.RLOSS_REL_TOL) == (0.2, 0.01)
    assert B.crosscheck(agreeing_figures()) == []


REL_CHECKS = [c.name for c in B.CHECKS if c.rule == "rel"]


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", REL_CHECKS)
def test_relative_limit(name, side):
    """Leq (vdrive, tran), SRF (vdrive), Idd (tran): 2 % of the main figure."""
    c = next(c for c in B.CHECKS if c.name == name)
    assert c.tol == 0.02
    figs = agreeing_figures()
    m = figs[c.main]
    past = dict(figs, **{c.method: m * (1 + side * c.tol * PAST)})
    inside = dict(figs, **{c.method: m * (1 + side * c.tol * INSIDE)})
    assert failing_checks(past) == {name}, B.crosscheck(past)
    assert B.crosscheck(inside) == []


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("rloss", [1.0, -1.0, 0.0, 50.0])
@pytest.mark.parametrize("name", ["rloss_vdrive", "rloss_tran"])
def test_rloss_absolute_limit(name, rloss, side):
    """|dR| <= 0.2 ohm + 1 % of |Rloss(zin_ac)|: 0.21 ohm at +-1 ohm, 0.2 ohm at 0, 0.7 ohm at 50 ohm."""
    c = next(c for c in B.CHECKS if c.name == name)
    lim = 0.2 + 0.01 * abs(rloss)
    figs = agreeing_figures(rloss_100M_ohm=rloss)
    past = dict(figs, **{c.method: rloss + side * lim * PAST})
    inside = dict(figs, **{c.method: rloss + side * lim * INSIDE})
    assert failing_checks(past) == {name}, B.crosscheck(past)
    assert B.crosscheck(inside) == []


@pytest.mark.parametrize("name", ["rloss_vdrive", "rloss_tran"])
def test_rloss_sign_flip_and_factor_2_are_caught(name):
    c = next(c for c in B.CHECKS if c.name == name)
    figs = agreeing_figures(rloss_100M_ohm=1.0)
    for wrong in (-1.0, 2.0):                         # a sign flip, a factor 2
        assert name in failing_checks(dict(figs, **{c.method: wrong})), wrong
    for main, method in ((-1.0, 1.0), (2.0, 1.0)):     # the same faults in the main figure
        assert name in failing_checks(dict(figs, rloss_100M_ohm=main, **{c.method: method}))


def test_missing_or_nan_figure_fails():
    figs = agreeing_figures()
    assert B.crosscheck(dict(figs, leq_100M_nH_tran=float("nan")))
    assert B.crosscheck({k: v for k, v in figs.items() if k != "idd_core_mA"})


def test_bias_replicas_are_computed_from_the_yaml(inputs):
    spec, design = inputs
    reps = {r.pin: r for r in B.bias_replicas(spec, design)}
    for pin, p in spec["pins"].items():
        if p.get("type") != "bias":
            continue
        bv = p["bench_value"]
        if bv["kind"] == "voltage":
            assert float(reps[pin].values["V"]) == bv["value"]
            continue
        model, *_, w, l, nf = design["devices"][bv["device"]]
        v = reps[pin].values
        assert (v["MODEL"], float(v["W"]), float(v["L"])) == (model, w / nf, l)
        assert float(v["I"]) == pytest.approx(bv["current"] / nf, rel=1e-12)
    # a change in the design moves the replica (nothing copied by hand)
    d2 = json.loads(json.dumps(design))
    d2["devices"]["M1"][5] *= 2
    pin_m1 = next(p for p, x in spec["pins"].items() if (x.get("bench_value") or {}).get("device") == "M1")
    r2 = {r.pin: r for r in B.bias_replicas(spec, d2)}
    assert float(r2[pin_m1].values["W"]) == 2 * float(reps[pin_m1].values["W"])
    text = B.render_bias_emulation(spec, design)
    assert "${" not in text and text.count(".subckt biasemu") == 1


def test_rc_transient_only_at_tt_1v8_and_every_figure_still_checked():
    """The R+C transient runs at tt / 1.8 V only (cost); elsewhere zin_vdrive still checks Leq,
    Rloss, SRF and Idd, and a bench plan without zin_vdrive is refused."""
    assert B.benches_for("pex_rc", "tt", "1.8") == B.BENCHES
    for view in ("schematic", "pex_c"):
        assert B.benches_for(view, "ss", "1.62") == B.BENCHES
    plan = B.benches_for("pex_rc", "ss", "1.62")
    assert "zin_tran" not in plan and set(B.INDEPENDENT_EVERYWHERE) <= set(plan)
    figs = {k: v for k, v in agreeing_figures().items() if k not in B.FIGURES_TRAN}
    assert B.crosscheck(figs, plan) == []
    assert B.crosscheck(figs)                                    # the full plan wants the transient
    assert {c.main for c in B.checks_for(plan)} == {"leq_100M_nH", "rloss_100M_ohm", "srf_GHz", "idd_mA"}
    for name in ("leq_vdrive", "rloss_vdrive", "srf_vdrive", "idd_vdrive"):
        c = next(c for c in B.CHECKS if c.name == name)
        assert name in {f.split(":")[0] for f in B.crosscheck(dict(figs, **{c.method: -2 * figs[c.main]}), plan)}
    assert B.crosscheck(figs, ("zin_ac", "idd_op"))             # no independent AC method: refused
