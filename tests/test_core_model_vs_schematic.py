"""The small-signal model of the committed core against the schematic (analysis/core_model_vs_schematic.py).

- The 20 % gate (MODEL_REL_LIMIT) at its limit, synthetic (tests/cases/mvs_planted.py): a model figure 1.05 x
  the limit away from the schematic fails, 0.95 x passes, above and below, for Leq, Rloss (its 10-ohm floor:
  a point below and one above it) and the mode pole (complex distance); a row with no figure fails closed.
- The structure check (STRUCTURE_REL_LIMIT, the network stamped with the schematic's own admittances) at its
  limit the same way.
- The nominal trim is read from a maps json of the maps' form (tests/cases/mvs_maps_min.json); the operating
  points (40/60/80 nH: band, trim, C1 and the C2 of Rloss -R/0/+R) from tests/cases/mvs_maps_ops.json; a
  condition or a C2 missing gives no operating points (fails closed).
- The real schematic at one grid point (tt 1.8 V, trim 0, C1 2 pF, C2 0.6 pF) and two operating points (60 nH
  band 1 and 40 nH band 2 at Rloss 0, from that json): the structure check within 1 %, the pole fit within its
  residual gate, the model's figures finite, the spec figure the worst over the OPERATING points (not the grid)
  and the json keys the lead's spec checker reads.  ngspice must be present (fails with 'nokit' otherwise).
"""
from __future__ import annotations

import json
import math
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "tests" / "cases"))

from analysis import core_model_vs_schematic as mvs  # noqa: E402
import mvs_planted  # noqa: E402

LIM = mvs.MODEL_REL_LIMIT
CASES = {"above_past": +1.05, "above_inside": +0.95, "below_past": -1.05, "below_inside": -0.95}


@pytest.mark.parametrize("quantity", mvs.QUANTITIES)
@pytest.mark.parametrize("case", list(CASES))
def test_gate_at_its_limit(quantity, case):
    x = CASES[case] * LIM          # for the pole 'below' plants the opposite direction (a distance has no sign)
    rows = mvs_planted.rows(quantity, x, mvs)
    g = mvs.gate(rows)
    assert g[quantity]["worst_rel"] == pytest.approx(abs(x), rel=1e-9)
    assert g[quantity]["within"] is (abs(CASES[case]) < 1.0)
    for other in mvs.QUANTITIES:
        if other != quantity:
            assert g[other]["within"] and g[other]["worst_rel"] == 0.0


def test_rloss_floor_is_ten_ohm():
    """Below 10 ohm the Rloss difference counts against 10 ohm; above, against |Rloss|."""
    assert mvs.rel_rloss(3.0 + 2.0, 3.0) == pytest.approx(0.2)
    assert mvs.rel_rloss(50.0 + 10.0, 50.0) == pytest.approx(0.2)
    assert mvs.rel_rloss(-3.0 - 2.1, -3.0) == pytest.approx(-0.21)


def test_missing_figure_fails_closed():
    rows = mvs_planted.rows("leq", 0.0, mvs)
    rows[1]["d_pole"] = None
    g = mvs.gate(rows)
    assert g["pole"]["within"] is False and g["pole"]["worst_rel"] is None
    assert g["leq"]["within"] and g["rloss"]["within"]
    rows[0]["d_leq"] = float("nan")
    assert mvs.gate(rows)["leq"]["within"] is False


@pytest.mark.parametrize("case", list(CASES))
def test_structure_check_at_its_limit(case):
    x = CASES[case] * mvs.STRUCTURE_REL_LIMIT
    rows = mvs_planted.rows("leq", x, mvs)
    for r in rows:
        r["d_leq_opm"], r["d_rloss_opm"], r["d_pole_opm"] = r["d_leq"], r["d_rloss"], r["d_pole"]
    why = mvs.structure_problems(mvs.gate(rows, mvs.STRUCTURE_REL_LIMIT, suffix="_opm"))
    if abs(CASES[case]) > 1.0:
        assert len(why) == 1 and why[0].startswith("structure check: leq"), why
    else:
        assert why == [], why


def test_nominal_trim_from_maps(monkeypatch, tmp_path):
    src = REPO / "tests" / "cases" / "mvs_maps_min.json"
    dst = tmp_path / "maps.json"
    dst.write_text(src.read_text())
    monkeypatch.setattr(mvs, "MAPS_JSONS", (dst,))
    trim, where = mvs.nominal_trim("tt", "1.8")
    assert trim == pytest.approx(-13.1e-6) and "60 nH" in where
    monkeypatch.setattr(mvs, "MAPS_JSONS", (tmp_path / "absent.json",))
    assert mvs.nominal_trim("tt", "1.8")[0] == mvs.NOMINAL_TRIM_FALLBACK_A[("tt", "1.8")]


OPS_JSON = REPO / "tests" / "cases" / "mvs_maps_ops.json"


def test_operating_points_from_maps(tmp_path):
    pts, src = mvs.operating_points("tt", "1.8", (OPS_JSON,))
    assert len(pts) == 9 and "mvs_maps_ops.json" in src
    assert [p["target_nH"] for p in pts] == [40.0] * 3 + [60.0] * 3 + [80.0] * 3
    assert [p["rloss_at"] for p in pts[:3]] == [-10.0, 0.0, 10.0]
    assert pts[0]["band"] == 2 and pts[3]["band"] == 1
    assert pts[4]["c2"] == pytest.approx(4.4496907359236775e-13) and pts[4]["trim"] == pytest.approx(-1.37596875597e-05)
    with pytest.raises(mvs.CompareError):
        mvs.operating_points("ss", "1.8", (OPS_JSON,))                 # condition absent
    with pytest.raises(mvs.CompareError):
        mvs.operating_points("tt", "1.8", (tmp_path / "absent.json",))
    broken = json.loads(OPS_JSON.read_text())
    broken["conditions"]["tt 1.8 V"]["targets"]["60"]["inv"]["c2_hi"] = None
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(mvs.CompareError):
        mvs.operating_points("tt", "1.8", (tmp_path / "broken.json",))


@pytest.fixture(scope="module")
def one_point(flow):      # flow: the committed netlist exists (its first step)
    if shutil.which("ngspice") is None:
        pytest.fail("nokit: ngspice not on PATH", pytrace=False)
    pts, _ = mvs.operating_points("tt", "1.8", (OPS_JSON,))
    ops = [p for p in pts if p["c2_key"] == "c2_0" and p["target_nH"] in (40.0, 60.0)]
    return mvs.compare(trims=(0.0,), points=[(2e-12, 0.6e-12)], tag="test_one_point", op_points=ops)


def test_schematic_one_point(one_point):
    text, fig = one_point
    assert fig["problems"] == [], fig["problems"]
    assert fig["structure_check"]["ok"]
    for q in mvs.QUANTITIES:
        assert fig["structure_check"][f"{q}_worst_rel"] <= mvs.STRUCTURE_REL_LIMIT
        assert math.isfinite(fig[f"{q}_worst_rel"])
        assert isinstance(fig[f"{q}_within_20pct"], bool)
        assert fig[f"{q}_within_20pct"] == (fig[f"{q}_worst_rel"] <= mvs.MODEL_REL_LIMIT)
    assert [r["kind"] for r in fig["rows"]] == ["grid", "op", "op"]
    assert sorted(r["band"] for r in fig["rows"] if r["kind"] == "op") == [1, 2]
    r = fig["rows"][0]
    assert r["fit_residual"] <= mvs.FIT_MAX_RESIDUAL
    assert r["leq_sch_nH"] > 0 and math.isfinite(r["rloss_sch_ohm"])
    assert abs(complex(*r["pole_model_MHz"]) - complex(*r["pole_model_homotopy_MHz"])) <= 1e-6 * abs(
        complex(*r["pole_model_MHz"]))
    for lbl in mvs.ATTRIBUTION:
        assert all(math.isfinite(fig["attribution"][lbl][f"{q}_worst_rel"]) for q in mvs.QUANTITIES)
    ops = [r for r in fig["rows"] if r["kind"] == "op"]
    assert fig["model_vs_schematic_pct"] == pytest.approx(100 * max(abs(r[f"d_{q}"]) for r in ops
                                                                    for q in mvs.QUANTITIES))
    assert fig["grid_model_vs_schematic_pct"] == pytest.approx(100 * max(abs(fig["rows"][0][f"d_{q}"])
                                                                         for q in mvs.QUANTITIES))
    assert fig["n_operating_points"] == 2
    json.dumps(fig)
    assert "model vs schematic" in text
