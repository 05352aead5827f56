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

The VDS axis (devices/gmid_*_vds.csv, gmid.lookup_vds): one device alone (tests/cases/gmid_vds_check.spice,
body on the source, the source lifted off ground for the nfet, at 1.8 V for the pfet) at a |VGS| AND a |VDS|
between grid points, with the finger widths and finger counts of the core (nf 10-64: between the table's nf 1
and nf 16 blocks at ss/ff, past it for 64): ID by a DC op, gm and gds by central differences
(+-5 mV) of the DC drain current, against the table's interpolation.  The gate `vds_mismatches` (ID and gm
within VDS_TOL_ID_GM = 1 %, gds within VDS_TOL_GDS = 3 %) at its limit: the measured figure moved 1.05 x the
tolerance away fails, 0.95 x passes, above and below.  The VDS table at |VDS| 0.9 V (interpolated) against
the |VDS| = 0.9 V table (a separate sweep) at the same points, and the blocks the core's FETs need.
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


# ----------------------------------------------------------------- the VDS axis
VDS_TOL_ID_GM = 0.01      # ID and gm: table interpolation vs an independent DC measurement
VDS_TOL_GDS = 0.03        # gds (a difference of two nearly equal currents; the table's gds is the AC one)
VDS_DV = 0.005
# (device, corner, L, finger W, nf, |vgs|, |vds|): |VGS| and |VDS| both between grid points (VGS grid 50 mV; VDS grid
# 0.1/0.2/0.25/0.3/0.4/0.55/0.75/0.95/1.2), near where the core's FETs sit, with their finger counts: nf 16 and 64 at ss/ff
# read between the nf 1 and nf 16 blocks (64: past the nf 16 block, linearly in 1 - 1/nf)
VDS_POINTS = [
    ("nfet_lvt", "tt", 0.15, 4.0, 1, 0.665, 0.322),    # the vbn1 replica's finger at M1's VDS
    ("nfet_lvt", "tt", 0.15, 5.0, 64, 0.715, 0.271),   # M7
    ("nfet_lvt", "ss", 0.15, 4.0, 16, 0.714, 0.321),   # M1 at ss
    ("nfet_lvt", "ss", 0.25, 5.0, 24, 0.630, 0.452),   # M9
    ("nfet_lvt", "ff", 0.15, 5.0, 64, 0.642, 0.262),   # M7 at ff
    ("nfet_lvt", "ff", 0.15, 4.0, 10, 0.652, 0.712),   # M5 at ff
    ("pfet_lvt", "tt", 0.35, 5.0, 20, 0.637, 0.803),   # MP2
    ("pfet_lvt", "ss", 0.35, 5.0, 24, 0.730, 1.070),   # M3 at ss
    ("nfet_lvt", "ss", 0.5, 1.0, 10, 0.583, 1.052),    # MTN at ss
]
VDS_NFET_SOURCE = 0.3     # V: the nfet's source (and body) lifted off ground; the sweep has the source at 0


def vds_deck(dev, corner, L, w, nf, vgs, vds):
    if dev.startswith("nfet"):
        vs = VDS_NFET_SOURCE
        vd, vg = vs + vds, vs + vgs
        dvg, dvd, isign = +1, +1, -1
    else:
        vs = VDD
        vd, vg = VDD - vds, VDD - vgs
        dvg, dvd, isign = -1, -1, +1
    f = lambda x: f"{x:.6f}"  # noqa: E731
    return render("gmid_vds_check", CELL=CELLS[dev], CORNER=corner, L=L, W=f"{w * nf:g}", NF=nf, VGS=vgs, VDS=vds,
                  LIB=ngspice.lib_line(corner), VS=vs, ISIGN=isign, VD_NOM=f(vd), VG_NOM=f(vg),
                  VG_LO=f(vg - dvg * VDS_DV), VG_HI=f(vg + dvg * VDS_DV),
                  VD_LO=f(vd - dvd * VDS_DV), VD_HI=f(vd + dvd * VDS_DV))


@pytest.fixture(scope="module")
def measured_vds(spice_kit):
    base = paths.BUILD / "tests" / "test_gmid_table"
    jobs = []
    for p in VDS_POINTS:
        name = "vds_{}_{}_L{}_W{}_nf{}_vgs{}_vds{}".format(*p).replace(".", "p")
        jobs.append((vds_deck(*p), base / name, name, {"expect": ["idrain"]}))
    out = {}
    for p, r in zip(VDS_POINTS, ngspice.run_many(jobs)):
        i0, ig_lo, ig_hi, id_lo, id_hi = r.series["idrain"]
        assert len(r.series["idrain"]) == 5
        out[p] = {"id": i0, "gm": (ig_hi - ig_lo) / (2 * VDS_DV), "gds": (id_hi - id_lo) / (2 * VDS_DV)}
    return out


def vds_table_figures(dev, corner, L, w, nf, vgs, vds) -> dict:
    q = gmid.lookup_vds(dev, corner, L, vgs, vds, w, nf)
    return {"id": q["id_per_w"] * w * nf, "gm": q["gm_per_w"] * w * nf, "gds": q["gds_per_w"] * w * nf}


def vds_mismatches(meas: dict, tab: dict, tol_id_gm: float = VDS_TOL_ID_GM, tol_gds: float = VDS_TOL_GDS) -> list[str]:
    """The VDS table's interpolation against an independent measurement: ID, gm within tol_id_gm, gds within tol_gds
    (relative to the measurement).  -> what is outside."""
    out = []
    for k, tol in (("id", tol_id_gm), ("gm", tol_id_gm), ("gds", tol_gds)):
        off = tab[k] / meas[k] - 1
        if not abs(off) <= tol:
            out.append(f"{k}: table {tab[k]:.5g} vs measured {meas[k]:.5g} ({off:+.2%}, limit {tol:.0%})")
    return out


@pytest.mark.parametrize("point", VDS_POINTS, ids=lambda p: "{}-{}-L{}-W{}-nf{}-vgs{}-vds{}".format(*p))
def test_vds_table_matches_independent_measurement(point, measured_vds):
    m = measured_vds[point]
    assert m["id"] > 0 and m["gm"] > 0 and m["gds"] > 0
    assert vds_mismatches(m, vds_table_figures(*point)) == []


VDS_LIMIT_CASES = {"above_past": 1.05, "above_inside": 0.95, "below_past": -1.05, "below_inside": -0.95}


@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
@pytest.mark.parametrize("case", list(VDS_LIMIT_CASES))
def test_vds_gate_at_its_limit(quantity, case, measured_vds):
    """The gate at its limit on a real measurement: the table figure planted 1.05 x the tolerance away from the
    measurement fails, 0.95 x passes (the other two figures planted equal to the measurement)."""
    m = measured_vds[VDS_POINTS[0]]
    tol = VDS_TOL_GDS if quantity == "gds" else VDS_TOL_ID_GM
    tab = dict(m)
    tab[quantity] = m[quantity] * (1 + VDS_LIMIT_CASES[case] * tol)
    why = vds_mismatches(m, tab)
    if abs(VDS_LIMIT_CASES[case]) > 1:
        assert len(why) == 1 and why[0].startswith(quantity), why
    else:
        assert why == [], why


def test_vds_table_shape_and_size():
    from devices import gmid_sweep as sw
    assert set(sw.VDS_BLOCKS) == set(gmid.VDS_TABLES)
    for dev, blocks in sw.VDS_BLOCKS.items():
        path = gmid.VDS_TABLES[dev]
        assert path.stat().st_size < 600 * 1024, f"{path.name} is {path.stat().st_size} bytes"   # a small committed view: a block per (L, finger W) the core uses (M6: 20 um fingers)
        with path.open() as f:
            rd = csv.reader(f)
            assert tuple(next(rd)) == sw.COLUMNS_VDS
            rows = list(rd)
        n_blocks = sum(len(sw.block_corners(nf)) for _, _, nf in blocks)
        assert len(rows) == n_blocks * len(sw.VDS_AXIS) * sw.N_VGS_VDS
        vals = np.array([[float(x) for x in r[1:]] for r in rows])
        assert np.all(np.isfinite(vals)) and np.all(vals[:, 5:9] > 0)
        for corner in sw.CORNERS:
            want = sorted(b for b in blocks if corner in sw.block_corners(b[2]))
            assert gmid.blocks_vds(dev, corner, None) == want
    mos = gmid.MOSCAP_TABLE
    assert mos.stat().st_size < 20 * 1024
    for dev, blocks in sw.MOSCAP_BLOCKS.items():
        for corner in sw.CORNERS:
            for L, w, nf in blocks:
                assert gmid.has_moscap(dev, corner, L, w, nf)
                assert gmid.moscap_cgg(dev, corner, L, w, nf, 0.9) > 0


@pytest.mark.parametrize("dev", ["nfet_lvt", "pfet_lvt"])
def test_vds_table_agrees_with_the_0p9_table(dev):
    """Two sweeps, one figure: the VDS table interpolated to |VDS| = 0.9 V at W = 5 um against the |VDS| = 0.9 V table
    (its grid points) over moderate and strong inversion, ID/W and gm/ID within 1 %, gm/gds within 3 %."""
    n = 0
    for corner in ("tt", "ss", "ff"):
        for L in gmid.lengths_vds(dev, corner):
            for vgs in (0.5, 0.6, 0.7, 0.8, 1.0, 1.2):
                a = gmid.lookup(dev, corner, L, vgs=vgs)
                b = gmid.lookup_vds(dev, corner, L, vgs, 0.9)
                assert b["id_per_w"] == pytest.approx(a["id_per_w"], rel=0.01), (corner, L, vgs)
                assert b["gm_id"] == pytest.approx(a["gm_id"], rel=0.01), (corner, L, vgs)
                assert b["gm_gds"] == pytest.approx(a["gm_gds"], rel=0.03), (corner, L, vgs)
                n += 1
    assert n >= 3 * 6


#: core FETs that are not read from the VDS-axis tables (the model takes the |VDS| = 0.9 V tables), and why
NON_VDS_DEVICES = {"MSWB": "the study-C band switch: nfet_01v8 in triode, no VDS table for the regular nfet"}


def test_vds_table_covers_the_core():
    """Every FET of design/gyrator_core.yaml that conducts (not a MOS capacitor) has its (L, finger W) in the VDS table
    at every corner, with an nf > 1 block at ss and ff when it has several fingers, and every nfet's body is its
    source (the tables are VSB = 0); every MOS capacitor has its MOS-capacitor block."""
    from analysis import core_model as cm
    from devices import gmid_sweep as sw
    for f in cm.load_core().fets:
        if f.d == f.s == f.b:
            for corner in ("tt", "ss", "ff"):
                assert gmid.has_moscap(f.dev, corner, f.L, f.W / f.nf, f.nf), (f.name, corner)
            continue
        if f.name in NON_VDS_DEVICES:
            assert f.dev not in gmid.VDS_TABLES, f.name
            continue
        assert f.b == f.s or f.pmos, f"{f.name}: body {f.b} is not its source {f.s}"
        for corner in ("tt", "ss", "ff"):
            assert gmid.has_block_vds(f.dev, corner, f.L, f.W / f.nf), (f.name, corner, f.L, f.W / f.nf)
            if f.nf > 1 and corner in sw.NF_CORNERS:
                assert gmid._nf_ref(f.dev, corner, f.L, gmid._block_w(f.dev, corner, f.L, f.W / f.nf)) == sw.NF_REF, \
                    (f.name, corner)


def test_vds_lookup_refuses_outside():
    with pytest.raises(ValueError):
        gmid.lookup_vds("nfet_lvt", "tt", 0.15, 0.6, 0.3, w=3.0)       # no such finger width
    with pytest.raises(ValueError):
        gmid.lookup_vds("nfet_lvt", "tt", 1.0, 0.6, 0.3)               # beyond the W = 5 um lengths
    with pytest.raises(ValueError):
        gmid.lookup_vds("nfet_lvt", "tt", 0.15, 1.9, 0.3)              # |VGS| outside
    with pytest.raises(ValueError):
        gmid.lookup_vds("nfet", "tt", 0.15, 0.6, 0.3)                  # no VDS table for the regular nfet
    # between two W = 5 um lengths: between its neighbours
    a, m, b = (gmid.lookup_vds("nfet_lvt", "tt", L, 0.7, 0.4) for L in (0.15, 0.2, 0.25))
    assert min(a["id_per_w"], b["id_per_w"]) <= m["id_per_w"] <= max(a["id_per_w"], b["id_per_w"])
