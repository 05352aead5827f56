"""The committed gm/ID tables against independent ngspice measurements, plus sanity checks.

Independent measurement (one deck per point, tests/cases/gmid_check.spice rendered here, not by gmid_sweep):
  * gm by central finite difference of the DC drain current, two DC ops at VGS +- 5 mV;
  * ID/W by a plain DC op;
  * Cgg by an AC run (Im(Ig)/omega with drain, source and body AC-grounded), for fT.
The table takes gm, gds and Cgg from small-signal AC runs, not from the op-point
``gm``/``gds`` (those are intrinsic, before the wrapper's source/drain diffusion
resistances, and run up to 5-9 % high for L = 0.15 um in strong inversion); the
two short-channel strong-inversion points below would fail by more than 3 % with
op-point gm, and ``test_op_point_gm_is_intrinsic`` keeps that fact visible.
The bias is applied differently from the sweep (pfet source and body at 1.8 V,
nfet source lifted to VSB instead of the body pulled down) so an error in the
sweep's bias arrangement would show up.
"""
import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from devices import gmid
from pgflow import ngspice, paths

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from _decks import render  # noqa: E402

W = 5.0
VDD = 1.8
DV = 0.005
TOL = 0.03   # brief: within 3 %

# ----------------------------------------------------------------- fixtures (spice_kit lives in tests/conftest.py)



# (device, corner, L, vsb, |vgs|) -- all on the table's VGS grid, so no interpolation is involved
SHORT_STRONG = [
    ("nfet", "ff", 0.15, 0.0, 1.200),   # short channel, strong inversion: op-point gm is ~5 % high here
    ("pfet", "ff", 0.15, 0.0, 1.500),   # ~7 % high here
]
POINTS = [
    ("nfet", "tt", 0.15, 0.0, 0.750),
    ("nfet", "ss", 0.5, 0.3, 0.900),
    ("pfet", "tt", 0.35, 0.0, 1.000),
    *SHORT_STRONG,
    # one point per lvt table, near where design/gyrator_core.yaml uses them
    ("nfet_lvt", "tt", 0.15, 0.3, 0.700),   # M2/M4/M9-like: moderate inversion, source lifted by 0.3 V
    ("pfet_lvt", "ss", 0.35, 0.0, 0.900),   # M3-like: the shortest pfet_lvt bin
]


def table_row(dev, corner, L, vsb, vgs):
    path = gmid.TABLES[dev]
    with path.open() as f:
        for r in csv.DictReader(f):
            if (r["corner"] == corner and math.isclose(float(r["L"]), L) and math.isclose(float(r["vsb"]), vsb)
                    and math.isclose(float(r["vgs"]), vgs, abs_tol=1e-6)):
                return {k: float(v) for k, v in r.items() if k != "corner"}
    raise AssertionError(f"{path.name}: no row for {corner} L={L} vsb={vsb} vgs={vgs}")


CELLS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
         "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}   # written out, not imported


def check_deck(dev, corner, L, vsb, vgs):
    """tests/cases/gmid_check.spice for one table point (gate at |VGS| - DV, + DV, nominal)."""
    if dev.startswith("nfet"):
        vs, vb = vsb, 0.0
        vd = vs + 0.9
        gate = [vs + vgs - DV, vs + vgs + DV, vs + vgs]
        isign = -1      # current into the drain = -i(vd)
    else:
        vs = vb = VDD
        vd = VDD - 0.9
        gate = [VDD - vgs + DV, VDD - vgs - DV, VDD - vgs]   # |VGS| - 5 mV, + 5 mV, nominal
        isign = +1      # current out of the drain = +i(vd)
    return render("gmid_check", CELL=CELLS[dev], CORNER=corner, L=L, VSB=vsb, VGS=vgs, W=W,
                  LIB=ngspice.lib_line(corner), VD=vd, VS=vs, VB=vb, ISIGN=isign,
                  VG_LO=f"{gate[0]:.6f}", VG_HI=f"{gate[1]:.6f}", VG_NOM=f"{gate[2]:.6f}")


@pytest.fixture(scope="module")
def measured(spice_kit):
    base = paths.BUILD / "tests" / "test_gmid_table"
    jobs = []
    for p in POINTS:
        name = "check_{}_{}_L{}_vsb{}_vgs{}".format(*p).replace(".", "p")
        jobs.append((check_deck(*p), base / name, name, {"expect": ["idrain", "cgg_ac", "gm_op"]}))
    res = ngspice.run_many(jobs)
    out = {}
    for p, r in zip(POINTS, res):
        i_lo, i_hi, i0 = r.series["idrain"]
        assert len(r.series["idrain"]) == 3
        out[p] = {"gm": (i_hi - i_lo) / (2 * DV), "id": i0, "cgg": r["cgg_ac"], "gm_op": r["gm_op"]}
    return out


@pytest.mark.parametrize("point", POINTS, ids=lambda p: "{}-{}-L{}-vsb{}-vgs{}".format(*p))
def test_table_matches_independent_measurement(point, measured):
    m = measured[point]
    row = table_row(*point)
    gm_table = row["gm_id"] * row["id_per_w"] * W
    assert m["id"] > 0 and m["gm"] > 0
    assert m["id"] / W == pytest.approx(row["id_per_w"], rel=TOL), "ID/W: DC op vs table"
    assert m["gm"] == pytest.approx(gm_table, rel=TOL), "gm: finite difference of DC ID vs op-point gm"
    assert m["cgg"] / W == pytest.approx(row["cgg_per_w"], rel=TOL), "Cgg: AC measurement vs cgg+cgso+cgdo"
    ft_meas = m["gm"] / (2 * math.pi * m["cgg"]) / 1e9
    assert ft_meas == pytest.approx(row["ft_GHz"], rel=TOL), "fT"


@pytest.mark.parametrize("point", SHORT_STRONG, ids=lambda p: "{}-{}-L{}-vsb{}-vgs{}".format(*p))
def test_op_point_gm_is_intrinsic(point, measured):
    """Why the table does not use @m...[gm]: at short L in strong inversion it is > 3 % above dID/dVGS."""
    m = measured[point]
    ratio = m["gm_op"] / m["gm"]
    assert ratio > 1.03, (f"op-point gm / finite-difference gm = {ratio:.4f}: the op-point gm now matches "
                          "the terminal gm; the reason for AC-based gm in gmid_sweep.py no longer holds")


# ----------------------------------------------------------------- sanity (table only)

def test_table_shape_and_size():
    from devices import gmid_sweep as sw
    for dev, spec in sw.DEVICES.items():
        path = gmid.TABLES[dev]
        assert path.stat().st_size < 200 * 1024, f"{path.name} is {path.stat().st_size} bytes"
        with path.open() as f:
            rd = csv.reader(f)
            assert tuple(next(rd)) == sw.COLUMNS
            rows = list(rd)
        npts = (sw.N_SWEEP - 1) // sw.THIN + 1
        assert len(rows) == len(sw.CORNERS) * len(spec["L"]) * len(spec["vsb"]) * npts
        vals = np.array([[float(x) for x in r[1:]] for r in rows])
        assert np.all(np.isfinite(vals)) and np.all(vals[:, 3:8] > 0)
        assert set(gmid.lengths(dev)) == set(spec["L"])
    assert set(sw.DEVICES) == set(gmid.TABLES)
    assert sw.DEVICES["pfet_lvt"]["L"][0] == 0.35     # the kit's pfet_01v8_lvt has no bin below 0.35 um


def test_aliases():
    assert gmid.load("nfet_01v8_lvt") is gmid.load("nfet_lvt")
    assert gmid.load("sky130_fd_pr__pfet_01v8") is gmid.load("pfet")
    with pytest.raises(ValueError):
        gmid.load("nfet_03v3_nvt")
    with pytest.raises(ValueError):
        gmid.lookup("pfet_lvt", "tt", 0.25, gm_id=10)      # below the table's shortest L: never extrapolated


@pytest.mark.parametrize("dev", ["nfet", "pfet", "nfet_lvt", "pfet_lvt"])
def test_gm_id_falls_with_vgs_in_strong_inversion(dev):
    n = 0
    for (corner, L, vsb), c in gmid.load(dev).items():
        strong = c["vgs"] >= c["vth"] + 0.1
        assert strong.sum() > 10
        d = np.diff(c["gm_id"][strong])
        assert np.all(d < 0), f"{dev} {corner} L={L} vsb={vsb}: gm/ID not falling in strong inversion"
        n += 1
    assert n == len(gmid.load(dev))


@pytest.mark.parametrize("dev", ["nfet", "pfet", "nfet_lvt", "pfet_lvt"])
def test_ss_slower_than_ff(dev):
    tab = gmid.load(dev)
    for (corner, L, vsb) in tab:
        if corner != "tt":
            continue
        ss, tt, ff = (tab[(k, L, vsb)] for k in ("ss", "tt", "ff"))
        assert np.array_equal(ss["vgs"], ff["vgs"])
        assert np.all(ss["id_per_w"] < tt["id_per_w"]), f"{dev} L={L} vsb={vsb}: ss not below tt"
        assert np.all(tt["id_per_w"] < ff["id_per_w"]), f"{dev} L={L} vsb={vsb}: tt not below ff"
        assert np.all(ss["vth"] > ff["vth"])
        mid = (ss["vgs"] >= 0.5) & (ss["vgs"] <= 1.2)
        assert np.all(ss["ft_GHz"][mid] < ff["ft_GHz"][mid])


@pytest.mark.parametrize("dev", ["nfet", "nfet_lvt"])
def test_body_effect_nfet(dev):
    tab = gmid.load(dev)
    for corner in ("tt", "ss", "ff"):
        for L in gmid.lengths(dev, corner):
            a, b = tab[(corner, L, 0.0)], tab[(corner, L, 0.3)]
            assert np.all(b["vth"] > a["vth"] + 0.03)
            assert np.all(b["id_per_w"] < a["id_per_w"])


@pytest.mark.parametrize("dev", ["nfet", "pfet", "nfet_lvt", "pfet_lvt"])
def test_gain_rises_with_L(dev):
    for corner in ("tt", "ss", "ff"):
        g = [gmid.lookup(dev, corner, L, gm_id=10)["gm_gds"] for L in gmid.lengths(dev, corner)]
        assert np.all(np.diff(g) > 0), f"{dev} {corner}: gm/gds at gm/ID=10 vs L: {g}"
        if dev.startswith("nfet"):   # the short pfet's fT is not monotonic in L (0.15 vs 0.18 at ff)
            ft = [gmid.lookup(dev, corner, L, gm_id=10)["ft_GHz"] for L in gmid.lengths(dev, corner)]
            assert np.all(np.diff(ft) < 0), f"{dev} {corner}: fT vs L {ft}"


def test_lookup_and_sizing():
    p = gmid.lookup("nfet", "tt", 0.5, vgs=0.9)
    row = table_row("nfet", "tt", 0.5, 0.0, 0.9)
    for k in ("id_per_w", "gm_id", "gm_gds", "ft_GHz", "cgg_per_w"):
        assert p[k] == pytest.approx(row[k], rel=1e-9)
    q = gmid.lookup("nfet", "tt", 0.5, gm_id=p["gm_id"])
    assert q["vgs"] == pytest.approx(0.9, abs=1e-3)
    s = gmid.size(1e-3, 12, "nfet", "tt", 0.5)
    assert s["W_um"] * s["id_per_w"] * 12 == pytest.approx(1e-3, rel=1e-9)
    assert gmid.width_for(1e-3, 12, "nfet", "tt", 0.5) == pytest.approx(s["W_um"])
    # between table lengths the answer lies between the neighbours
    a, m, b = (gmid.lookup("nfet", "tt", L, gm_id=12) for L in (0.25, 0.3, 0.35))
    for k in ("id_per_w", "gm_gds", "ft_GHz", "vgs"):
        assert min(a[k], b[k]) <= m[k] <= max(a[k], b[k])
    with pytest.raises(ValueError):
        gmid.lookup("nfet", "tt", 2.0, gm_id=12)
    with pytest.raises(ValueError):
        gmid.lookup("nfet", "tt", 0.5, gm_id=40)
    with pytest.raises(ValueError):
        gmid.lookup("nfet", "tt", 0.5, vgs=2.0)
    with pytest.raises(ValueError):
        gmid.lookup("pfet", "tt", 0.15, vsb=0.3, gm_id=10)
