"""analysis/sizing.py: it runs, its JSON is complete, and its table-predicted gm matches ngspice.

Independent check: one small deck per device, the device alone at its yaml W/L/nf, its drain
current forced by an ideal source and VDS held near 0.9 V by a servo (gate = 1000 x (V(d) - 0.9 V)),
so no VGS is taken from the table.  gm = dID/dVGS from two DC ops at ID -+ 1 %.  Cases:
  M6  nfet_01v8_lvt, source and body at vss (what the table assumes);
  M2  nfet_01v8 with its source on v1 = 0.6 V (the prediction uses the nearest, VSB = 0.3 V, table);
  M3  pfet_01v8_lvt, body on its source (the prediction's VSB = 0).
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

OUT = paths.BUILD / "tests" / "test_sizing"
TOL = 0.15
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


def forced_deck(cell: str, pol: int, W: float, L: float, nf: int, i_d: float, vsb: float) -> str:
    """Drain current forced, |VDS| held at ~0.9 V by a gate servo; prints vgate at ID*(1-DI), ID*(1+DI), ID."""
    if pol > 0:
        vs, vb = vsb, 0.0
        lines = [f"Vs s 0 {vs}", f"Vb b 0 {vb}", "Vdd top 0 3.3", "Id top d 0",
                 f"Vref r 0 {vs + VDS}", f"Eg g s d r {GAIN}"]
    else:
        vs = vb = 1.8
        lines = [f"Vs s 0 {vs}", f"Vb b 0 {vb}", "Id d 0 0",
                 f"Vref r 0 {vs - VDS}", f"Eg g s d r {GAIN}"]
    ops = []
    for k in (1 - DI, 1 + DI, 1.0):
        ops += [f"alter id dc = {i_d * k:.9e}", "op", "let vgate = v(g) - v(s)", "print vgate",
                "let vdrain = v(d) - v(s)", "print vdrain"]
    return "\n".join([f"* forced-current gm check {cell} W={W} L={L} nf={nf} ID={i_d:.4g} VSB={vsb}",
                      ngspice.lib_line("tt"), ".temp 27", *lines,
                      f"Xm1 d g s b {cell} W={W} L={L} nf={nf}",
                      ".control", *ops, ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def measured(spice_kit):
    a = sizing.analyse("tt")
    fets = sizing.load_design()["fets"]
    jobs, meta = [], []
    for n, vsb in CASES.items():
        r, f = a["rows"][n], fets[n]
        pol = +1 if r["dev"].startswith("nfet") else -1
        name = f"gm_{n}"
        jobs.append((forced_deck(CELLS[r["dev"]], pol, f["W"], f["L"], f["nf"], r["id_A"], vsb),
                     OUT / name, name, {"expect": ["vgate", "vdrain"]}))
        meta.append((n, r))
    res = ngspice.run_many(jobs)
    out = {}
    for (n, r), rr in zip(meta, res):
        vg, vdr = rr.series["vgate"], rr.series["vdrain"]
        assert len(vg) == 3 and len(vdr) == 3
        gm = 2 * DI * r["id_A"] / abs(vg[1] - vg[0])
        out[n] = {"gm": gm, "vgs": abs(vg[2]), "vds": abs(vdr[2]), "pred": r}
    return out


@pytest.mark.parametrize("dev", list(CASES))
def test_predicted_gm_matches_device_alone(dev, measured):
    m = measured[dev]
    assert m["vds"] == pytest.approx(VDS, abs=0.01), "servo did not hold |VDS|"
    assert m["pred"]["gm_S"] == pytest.approx(m["gm"], rel=TOL), (
        f"{dev}: sizing gm {m['pred']['gm_S'] * 1e3:.3f} mS vs device alone {m['gm'] * 1e3:.3f} mS")
    if CASES[dev] == 0.0:   # same conditions as the table: VGS agrees closely too
        assert m["pred"]["vgs"] == pytest.approx(m["vgs"], abs=0.02)
