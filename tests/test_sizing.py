"""analysis/sizing.py: it runs, its JSON is complete, and its table-predicted gm matches ngspice.

Independent check: one small deck per device (tests/cases/gm_forced.spice), the device alone at
its yaml W/L/nf, its drain current forced by an ideal source and VDS held near 0.9 V by a servo
(gate = 1000 x (V(d) - 0.9 V)), so no VGS is taken from the table.  gm = dID/dVGS from two DC ops
at ID -+ 1 %.  The gate is analysis.sizing.gm_mismatch (GM_CHECK_REL_TOL = 15 % of the measured
gm).  Cases:
  M6  nfet_01v8_lvt, source and body at vss (what the table assumes);
  M2  nfet_01v8 with its source on v1 = 0.6 V (the prediction uses the nearest, VSB = 0.3 V, table);
  M3  pfet_01v8_lvt, body on its source (the prediction's VSB = 0).
At the limit, planted: the same deck of M6 with its instance multiplier m and its forced current
both scaled by one factor k (k identical devices at the same bias: gm exactly k times), k chosen
from M6's own measurement so that the measured gm lands 5 % of the tolerance past (15.75 %) or
inside (14.25 %) the limit, above and below the prediction; plus the same four cases on numbers.
A missing kit or ngspice fails with 'nokit'; nothing is skipped.
"""
from __future__ import annotations

import contextlib
import io
import json
import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis import sizing  # noqa: E402
from pgflow import ngspice, paths  # noqa: E402

sys.path.insert(0, str(REPO / "tests" / "cases"))
from _decks import render  # noqa: E402

OUT = paths.BUILD / "tests" / "test_sizing"
TOL = sizing.GM_CHECK_REL_TOL
# the at-the-limit cases: 5 % of the tolerance past it and inside it
PAST, INSIDE = TOL * 1.05, TOL * 0.95
# side +1: the device alone measures ABOVE the prediction; -1: below.  name -> (side, |offset|)
PLANTS = {"above_past": (+1, PAST), "above_inside": (+1, INSIDE),
          "below_past": (-1, PAST), "below_inside": (-1, INSIDE)}
PLANT_DEVICE = "M6"
KEYS = ("leq_100M_nH", "rloss_100M_ohm", "r0_ohm", "idd_mA", "srf_GHz")
# device -> VSB (V) of the independent deck
CASES = {"M6": 0.0, "M2": 0.6, "M3": 0.0}
CELLS = {"nfet": "sky130_fd_pr__nfet_01v8", "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
         "pfet": "sky130_fd_pr__pfet_01v8", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
VDS, GAIN, DI = 0.9, 1000.0, 0.01




@pytest.fixture(scope="module")
def run():
    OUT.mkdir(parents=True, exist_ok=True)
    jpath, rpath = OUT / "hand_predictions.json", OUT / "sizing_report.md"
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        assert sizing.main(["--target", "--json", str(jpath), "--report", str(rpath)]) == 0
    printed = buf.getvalue()
    return {"json": json.loads(jpath.read_text()), "report": rpath.read_text(), "stdout": printed}


def test_script_runs_and_prints_the_table(run):
    out = run["stdout"]
    for n in sizing.SIGNAL + sizing.BIAS:
        assert f"\n{n:>3s} " in out or f"\n {n} " in out, f"{n} missing from the printed table"
    assert "eq. 4" in out and "eq. 5" in out and "inverse" in out
    assert len(run["report"].encode()) < 5000


def test_json_keys_finite(run):
    j = run["json"]
    for k in KEYS:
        assert k in j and isinstance(j[k], (int, float)) and math.isfinite(j[k]), k
    assert set(j["gm_mS"]) == set(sizing.SIGNAL)
    assert all(math.isfinite(v) and v > 0 for v in j["gm_mS"].values())
    assert j["leq_100M_nH"] > 0 and j["idd_mA"] > 0 and j["srf_GHz"] > 0
    # eq. 4 recomputed from the JSON's own numbers
    g = {k: j["gm_mS"][f"M{k}"] * 1e-3 for k in (2, 3, 4, 5)}
    c1 = j["caps_fF"]["C1"] * 1e-15
    assert j["leq_100M_nH"] == pytest.approx(c1 * (g[2] + g[3] + 2 * g[5]) / (2 * g[2] * g[3] * g[4]) * 1e9, rel=1e-9)
    assert j["r0_ohm"] == pytest.approx((g[2] + g[3]) / (2 * g[3] * g[4]), rel=1e-9)


def test_inverse_round_trip():
    """Sizing for the gm a device has now gives back its yaml W."""
    a = sizing.analyse("tt")
    t = {k: a["gm_mS"][dev[0]] for k, dev in sizing.TARGET_DEVICES.items()}
    for item in sizing.inverse(t, a["rows"], sizing.load_design()["fets"],
                               {n: r["id_A"] for n, r in a["rows"].items()}, "tt"):
        if item["device"] == sizing.TARGET_DEVICES[item["target"]][0]:
            assert item["W_um"] == pytest.approx(item["W_now"], rel=1e-3), item


def forced_deck(cell: str, pol: int, W: float, L: float, nf: int, i_d: float, vsb: float,
                mult: float = 1.0) -> str:
    """tests/cases/gm_forced.spice: drain current forced, |VDS| held at ~0.9 V by a gate servo;
    prints vgate at ID*(1-DI), ID*(1+DI), ID.  mult = the instance multiplier m."""
    if pol > 0:
        vs, vb, vtop, id_from, id_to, vref = vsb, 0.0, 3.3, "top", "d", vsb + VDS
    else:
        vs = vb = 1.8
        vtop, id_from, id_to, vref = 0.0, "d", "top", vs - VDS
    return render("gm_forced", LIB=ngspice.lib_line("tt"), CELL=cell, W=W, L=L, NF=nf, MULT=f"{mult:.9g}",
                  VSB=vsb, VS=vs, VB=vb, VTOP=vtop, ID_FROM=id_from, ID_TO=id_to, VREF=vref, GAIN=GAIN,
                  VDS=VDS, ID=f"{i_d:.9e}", ID_LO=f"{i_d * (1 - DI):.9e}", ID_HI=f"{i_d * (1 + DI):.9e}")


def device_job(n: str, vsb: float, row: dict, fet: dict, name: str, mult: float = 1.0) -> tuple:
    """run_many job of device n alone at its predicted current x mult, with m = mult."""
    pol = +1 if row["dev"].startswith("nfet") else -1
    deck = forced_deck(CELLS[row["dev"]], pol, fet["W"], fet["L"], fet["nf"], row["id_A"] * mult, vsb, mult)
    return deck, OUT / name, name, {"expect": ["vgate", "vdrain"]}


def gm_of(res, i_d: float) -> dict:
    """gm (central difference over ID -+ DI), |VGS| and |VDS| at ID, from one gm_forced run."""
    vg, vdr = res.series["vgate"], res.series["vdrain"]
    assert len(vg) == 3 and len(vdr) == 3
    return {"gm": 2 * DI * i_d / abs(vg[1] - vg[0]), "vgs": abs(vg[2]), "vds": abs(vdr[2])}


@pytest.fixture(scope="module")
def measured(spice_kit):
    a = sizing.analyse("tt")
    fets = sizing.load_design()["fets"]
    jobs = [device_job(n, vsb, a["rows"][n], fets[n], f"gm_{n}") for n, vsb in CASES.items()]
    res = ngspice.run_many(jobs)
    return {n: {**gm_of(rr, a["rows"][n]["id_A"]), "pred": a["rows"][n]} for n, rr in zip(CASES, res)}


@pytest.fixture(scope="module")
def planted(measured):
    """PLANT_DEVICE alone with m = k and ID x k, k aimed at each PLANTS offset from the prediction."""
    a = sizing.analyse("tt")
    fet = sizing.load_design()["fets"][PLANT_DEVICE]
    row, gm0 = a["rows"][PLANT_DEVICE], measured[PLANT_DEVICE]["gm"]
    pred = row["gm_S"]
    # the gate's offset is (pred - meas) / meas: meas = pred / (1 - side*e) puts it at -side*e
    mults = {name: pred / (1 - side * e) / gm0 for name, (side, e) in PLANTS.items()}
    jobs = [device_job(PLANT_DEVICE, CASES[PLANT_DEVICE], row, fet, f"plant_{name}", k) for name, k in mults.items()]
    res = ngspice.run_many(jobs)
    out = {}
    for (name, k), rr in zip(mults.items(), res):
        m = gm_of(rr, row["id_A"] * k)
        out[name] = {**m, "pred": pred, "mult": k, "offset": (pred - m["gm"]) / m["gm"]}
    return out


@pytest.mark.parametrize("dev", list(CASES))
def test_predicted_gm_matches_device_alone(dev, measured):
    m = measured[dev]
    assert m["vds"] == pytest.approx(VDS, abs=0.01), "servo did not hold |VDS|"
    why = sizing.gm_mismatch(m["pred"]["gm_S"], m["gm"])
    assert why is None, f"{dev}: {why}"
    if CASES[dev] == 0.0:   # same conditions as the table: VGS agrees closely too
        assert m["pred"]["vgs"] == pytest.approx(m["vgs"], abs=0.02)


@pytest.mark.parametrize("plant", list(PLANTS))
def test_planted_device_gm_at_the_limit(plant, planted):
    """M6 alone with m and ID scaled together: 15.75 % off fails, 14.25 % off passes, both sides."""
    side, e = PLANTS[plant]
    p = planted[plant]
    # the run landed where it was aimed (k devices at one bias: gm exactly k times), so the verdict
    # below is about the 5 %-of-tolerance margin and nothing else
    assert p["offset"] == pytest.approx(-side * e, abs=0.002), p
    assert p["vds"] == pytest.approx(VDS, abs=0.01)
    why = sizing.gm_mismatch(p["pred"], p["gm"])
    if e > TOL:
        assert why is not None and "limit 15%" in why, p
    else:
        assert why is None, why


@pytest.mark.parametrize("side", [+1, -1], ids=["measured_above", "measured_below"])
@pytest.mark.parametrize("offset,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_gm_check_on_numbers(side, offset, fails):
    pred = 6.5e-3
    meas = pred / (1 - side * offset)
    assert (sizing.gm_mismatch(pred, meas) is not None) == fails


@pytest.mark.parametrize("meas", [0.0, -1e-3, float("nan"), float("inf")])
def test_gm_check_fails_closed(meas):
    assert sizing.gm_mismatch(6.5e-3, meas) is not None
