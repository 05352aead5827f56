"""The parasitic-annotated views in the core's flow (pgflow/coreflow.py, run once per session by the
`flow` fixture; `make schpar schpar-maps schpar-mc`):

  schpar_x     pgflow/schpar.py: sch_par_x, the landed layout as drawn, reduced from its two extractions
  view_check   sim/gyrator_core/view_check.py: sch_par_x against the R+C view at tt 1.8 V at the
               schematic maps' three target codes (Leq, Rloss at 100 MHz, SRF; view_check.TOL)
  parasitics   pgflow/parasitics.py: sch_par, the model of the committed design in the target style
  maps_sch_par sim/gyrator_core/maps.py: the full maps on sch_par (coreflow.SCHPAR_MAPS_ARGS)
  mc_sch_par   sim/gyrator_core/mc.py --view sch_par: the Monte Carlo on sch_par

The agreement gate is view_check.compare at view_check.TOL (its cases just inside / just past each
limit on each side: tests/test_schpar.py); here on the real layout, a planted disagreement (a copy of
sch_par_x that lost one net's resistors, tests/cases/sch_par_x_no_r.py) and its inputs garbled.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import pytest
import yaml

from pgflow import coreflow

REPO = Path(__file__).resolve().parent.parent
for _p in (REPO / "sim" / "gyrator_core", REPO / "tests" / "cases"):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import mapsolve  # noqa: E402
import maps as MP  # noqa: E402
import mc  # noqa: E402
import sch_par_x_no_r as PLANT  # noqa: E402
import view_check as VC  # noqa: E402

SPEC = REPO / "spec" / f"{coreflow.CELL}.yaml"
CORE = coreflow.BUILD / coreflow.CELL
SCH_PAR_X = CORE / f"{coreflow.CELL}.sch_par_x.spice"
MAPS_SCH_PAR = CORE / "maps_sch_par.json"
MC_SCH_PAR = CORE / "mc_sch_par.json"
#: the row figures the maps write at every binding corner x supply
MAP_FIGURES = ("leq_min_nH", "leq_max_nH", "rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct",
               "srf_GHz", "idd_mA", "port_stable")


def _ok(flow, name):
    p = flow.get(name)
    assert p is not None, f"{name} did not run (an earlier step failed)"
    assert p.returncode == 0, f"{name} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"


def _conditions() -> list[tuple[str, str]]:
    c = yaml.safe_load(SPEC.read_text())["conditions"]
    return [(k, str(v)) for k in c["corners"]["binding"] for v in c["supplies"]]


def _figures() -> dict:
    return json.loads(coreflow.FIGURES.read_text())


# ----------------------------------------------------------------- sch_par_x against the R+C view
def test_view_check_agrees_on_the_landed_layout(flow):
    """sch_par_x and the R+C view at the schematic maps' three target codes of tt 1.8 V: every figure
    finite and inside view_check.TOL, as the step wrote it and as compare() reads it again."""
    _ok(flow, "view_check")
    d = json.loads(coreflow.VIEW_CHECK.read_text())
    assert d["condition"] == "tt/1.8" and d["tol"] == VC.TOL
    assert set(d["results"]) == {"sch_par_x", "pex_rc"}
    assert (REPO / d["views"]["sch_par_x"]).resolve() == SCH_PAR_X.resolve()
    assert (REPO / d["views"]["pex_rc"]).resolve() == (CORE / f"{coreflow.CELL}.pex_rc.spice").resolve()
    assert len(d["points"]) == 3
    for view in d["results"].values():
        assert len(view) == 3
        for r in view:
            assert all(isinstance(r[k], (int, float)) and math.isfinite(r[k])
                       for k in ("leq_nH", "rloss_ohm", "srf_GHz")), r
    assert d["misses"] == []
    assert VC.compare(d["results"]["sch_par_x"], d["results"]["pex_rc"]) == []


def test_view_check_fails_a_view_that_lost_a_nets_resistance(flow):
    """The planted copy of sch_par_x (net v3's resistors removed) at the same codes against the same
    R+C figures (view_check.json): the gate reports it, at the 60 nH code among others."""
    _ok(flow, "view_check")
    d = json.loads(coreflow.VIEW_CHECK.read_text())
    text = PLANT.plant(SCH_PAR_X.read_text())
    assert text.startswith("* DELIBERATE TEST BUG") and f"RP_{PLANT.NET}_" not in text
    bad = coreflow.BUILD / "test_flow_schpar" / "planted" / f"{coreflow.CELL}.sch_par_x_no_r.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    res = VC.run_view("planted", bad, d["points"], "tt", "1.8", bad.parent / "runs")
    miss = VC.compare(res, d["results"]["pex_rc"])
    assert miss, res
    assert any(m.startswith("point 1:") for m in miss), miss


def test_planted_fault_is_no_silent_no_op():
    """The planting itself fails closed on a view without the net's resistors or nodes."""
    with pytest.raises(RuntimeError):
        PLANT.plant(".subckt x a b\nR1 a b 1\n.ends\n")


@pytest.mark.parametrize("how", ["maps_unparsable", "maps_no_condition", "maps_point_unreached",
                                 "view_missing"])
def test_view_check_input_errors_exit_2(flow, tmp_path, how):
    """view_check's inputs garbled or missing: exit 2, no json written."""
    _ok(flow, "maps")
    maps_json = MP.MAPS_JSON
    m = json.loads(maps_json.read_text())
    view = SCH_PAR_X
    if how == "maps_unparsable":
        p = tmp_path / "maps.json"
        p.write_text(maps_json.read_text()[:-100])
        maps_json = p
    elif how == "maps_no_condition":
        del m["conditions"]["tt 1.8 V"]
        maps_json = tmp_path / "maps.json"
        maps_json.write_text(json.dumps(m))
    elif how == "maps_point_unreached":
        t = m["conditions"]["tt 1.8 V"]["targets"]
        t[sorted(t, key=float)[1]]["point"]["reached"] = False
        maps_json = tmp_path / "maps.json"
        maps_json.write_text(json.dumps(m))
    else:
        view = tmp_path / "no_such_view.spice"
    out = tmp_path / "vc.json"
    rc = VC.main(["--view", f"sch_par_x={view}", "--ref", f"pex_rc={view}", "--maps", str(maps_json),
                  "--out", str(out), "--run-root", str(coreflow.BUILD / "test_flow_schpar" / "input" / how)])
    assert rc == 2 and not out.exists()


# ----------------------------------------------------------------- the maps on sch_par
def test_sch_par_maps_cover_every_condition(flow):
    """The full maps (no --warm) on the model view: every row figure at tt/ss/ff x 1.8/1.62 V under
    figures.json "sch_par"; maps_sch_par.json names the view and, per condition, the second stability
    method of a wrapped view (maps.WARM_TWIN: the voltage-driven bench's pole fit)."""
    _ok(flow, "maps_sch_par")
    f = _figures()
    assert f["meta"]["codes"]["sch_par"] == "continuous"
    meta = f["meta"]["maps_sch_par"]
    assert meta["netlist"] == str(coreflow.SCH_PAR) and meta["warm"] is None and meta["view"] == "sch_par"
    m = json.loads(MAPS_SCH_PAR.read_text())
    for c, v in _conditions():
        fig = f["sch_par"][c][v]
        for key in MAP_FIGURES:
            assert key in fig, (c, v, key)
            val = fig[key]
            assert isinstance(val, bool) if key == "port_stable" else math.isfinite(val), (c, v, key, val)
        assert m["conditions"][f"{c} {v} V"]["twin"] == MP.WARM_TWIN, (c, v)


def test_every_sch_par_figure_agrees_with_its_second_method(flow):
    """Each row figure of the sch_par maps against its twin (mapsolve.crosscheck: voltage-driven Zin
    for Leq, Rloss, the Leq change and the SRF; the voltage-driven bench's operating point for Idd; the
    current-driven and the voltage-driven pole fits for the stability) at every binding condition."""
    _ok(flow, "maps_sch_par")
    f = _figures()
    bad = []
    for c, v in _conditions():
        bad += [f"{c}/{v}: {x}" for x in mapsolve.crosscheck(f["sch_par"][c][v])]
    assert not bad, "\n".join(bad)


# ----------------------------------------------------------------- the Monte Carlo on sch_par
def test_mc_on_sch_par_writes_its_count(flow):
    """mc.py --view sch_par: 40 seeds on the model view at its maps' nominal code, every solved seed's
    second method the voltage-driven pole fit, the checks passed, and the count under figures.json
    sch_par/<corner>/<supply>/mc_pass_seeds equal to mc_sch_par.json's."""
    _ok(flow, "mc_sch_par")
    d = json.loads(MC_SCH_PAR.read_text())
    crit = mc.criterion(mc.load_spec())
    assert d["view"] == "sch_par" and d["netlist"] == str(coreflow.SCH_PAR) and d["maps"] == str(MAPS_SCH_PAR)
    assert d["draw"] == "binding" and d["n_seeds"] == crit["seeds"] and d["checks_ok"] is True
    assert d["second_method"] == mc.VDRIVE_TWIN
    assert sum(d["counts"].values()) == crit["seeds"]
    solved = [r for r in d["seeds"] if r["solved"]]
    assert solved and all(r["kick"]["method"] == "vdrive_fit" for r in solved)
    n = _figures()["sch_par"][d["corner"]][d["supply"]]["mc_pass_seeds"]
    assert n == d["pass_seeds"] and 0 <= n <= crit["seeds"]
