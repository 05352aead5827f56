"""Look up the committed gm/ID tables (devices/gmid_<dev>.csv, written by devices/gmid_sweep.py).

    from devices import gmid
    p = gmid.lookup("nfet", "tt", 0.5, gm_id=12)        # -> dict vgs, id_per_w, gm_id, gm_gds, ft_GHz, cgg_per_w, vth
    p = gmid.lookup("pfet", "ss", 0.35, vgs=0.9)          # pfet: vgs means |VGS| = VSG
    p = gmid.lookup("nfet_lvt", "tt", 0.15, gm_id=15, vsb=0.3)   # also "nfet_01v8_lvt" (yaml model name)
    W = gmid.width_for(1e-3, 12, "nfet", "tt", 0.5)      # um, for gm = 1 mS at gm/ID = 12
    s = gmid.size(1e-3, 12, "nfet", "tt", 0.5)           # W_um, id_A, vgs, ... in one dict
    p = gmid.at_current("nfet_lvt", "tt", 0.15, 550e-6 / 100)   # at a current density ID/W (A/um)

Units: id_per_w A/um, cgg_per_w F/um (intrinsic + overlap), ft_GHz GHz, vgs/vth V.
Devices: nfet, pfet (sky130_fd_pr__nfet/pfet_01v8), nfet_lvt, pfet_lvt (..._01v8_lvt; the pfet_lvt
table starts at L = 0.35 um, the kit's shortest bin); the yaml/kit names are accepted as aliases.
The table is for |VDS| = 0.9 V, W = 5 um, nf = 1, 27 C; W scaling is linear.

Along VGS: values between table points are interpolated (log for id_per_w and
ft_GHz, linear otherwise).  A gm/ID target is solved on the part of the curve
where gm/ID falls monotonically with VGS up to 1.8 V (the normal operating
branch); short pfets (L <= 0.18) have a leakage-dominated hump at low VSG, so
their highest reachable gm/ID is lower than the weak-inversion peak.  Outside
the table (L, gm/ID or VGS out of range) a ValueError is raised, never an
extrapolation.  Points below ID_FLOOR (1 pA/um; fA-level currents where junction
terms leak into the small-signal values) are never chosen for a gm/ID target.  L between two table lengths is interpolated as a power law
(log value against log L); table lengths are exact.

The VDS axis (gmid_<cell>_vds.csv, written by ``gmid_sweep --vds``; the lvt pair, VSB = 0, |VDS| 0.1..1.2 V, per
(L, finger W) block of gmid_sweep.VDS_BLOCKS: W = 5 um at the core's lengths and the core's other finger widths):

    q = gmid.lookup_vds("nfet_lvt", "tt", 0.15, vgs=0.55, vds=0.27, w=4)   # finger W 4 um -> id_per_w, gm_per_w,
                                                                           # gds_per_w, gm_id, gm_gds, cgg/cgd/cdg/cdd_per_w
    gmid.ids_vds("nfet_lvt", "tt", 0.15, 0.55, 0.27, w=4) * W               # the drain current alone (A/um x um)

Interpolation: bicubic interpolating splines over (|VDS|, |VGS|) of ln ID/W, ln gm/W, ln gds/W and the four
capacitances per W (scipy RectBivariateSpline, s = 0).  Past the highest |VDS| the current goes on along
the last gds (caps and gm held); below the lowest (deep triode) ID/W = a VDS + b VDS^2 through the origin,
matching ID/W and gds at the lowest |VDS| (gm scaled with ID, caps held).  |VGS| outside 0.2..1.8 V raises.
"""
from __future__ import annotations

import csv
import functools
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TABLES = {"nfet": HERE / "gmid_nfet_01v8.csv", "pfet": HERE / "gmid_pfet_01v8.csv",
          "nfet_lvt": HERE / "gmid_nfet_01v8_lvt.csv", "pfet_lvt": HERE / "gmid_pfet_01v8_lvt.csv"}
#: other spellings of the same devices (design yaml model names, kit cell names) -> TABLES key
ALIASES = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "nfet_01v8_lvt": "nfet_lvt", "pfet_01v8_lvt": "pfet_lvt"}
ALIASES.update({"sky130_fd_pr__" + k: v for k, v in list(ALIASES.items())})
QUANTITIES = ("vgs", "id_per_w", "gm_id", "gm_gds", "ft_GHz", "cgg_per_w", "vth")
_LOG = {"id_per_w", "ft_GHz", "gm_gds", "cgg_per_w"}          # positive, interpolated in log
ID_FLOOR = 1e-12   # A/um: a gm/ID target is only solved where ID/W is at least this (below it: leakage, fA)
VGS_MIN, VGS_MAX = 0.2, 1.8   # |VGS| range of the tables (V)
_NUM = ("L", "vsb", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_GHz", "cgg_per_w", "vth")


#: the VDS-axis tables (gmid_sweep.VDS_DEVICES)
VDS_TABLES = {"nfet_lvt": HERE / "gmid_nfet_01v8_lvt_vds.csv", "pfet_lvt": HERE / "gmid_pfet_01v8_lvt_vds.csv"}
_VDS_LOG = ("id_per_w", "gm_per_w", "gds_per_w")
_VDS_LIN = ("cgg_per_w", "cgd_per_w", "cdg_per_w", "cdd_per_w")


def device_key(device: str) -> str:
    """TABLES key for a device name: 'nfet', 'nfet_01v8', 'sky130_fd_pr__nfet_01v8' are the same table."""
    key = ALIASES.get(device, device)
    if key not in TABLES:
        raise ValueError(f"device must be one of {sorted(TABLES)} (or {sorted(ALIASES)}), not {device!r}")
    return key


def load(device: str) -> dict[tuple[str, float, float], dict[str, np.ndarray]]:
    """{(corner, L, vsb): {column: array over vgs}} for 'nfet', 'pfet', 'nfet_lvt' or 'pfet_lvt'."""
    return _load(device_key(device))


@functools.lru_cache(maxsize=None)
def _load(device: str) -> dict[tuple[str, float, float], dict[str, np.ndarray]]:
    path = TABLES[device]
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; regenerate with: .venv/bin/python -m devices.gmid_sweep")
    groups: dict[tuple[str, float, float], list[dict]] = {}
    with path.open() as f:
        for r in csv.DictReader(f):
            row = {k: float(r[k]) for k in _NUM}
            groups.setdefault((r["corner"], row["L"], row["vsb"]), []).append(row)
    out = {}
    for key, rows in groups.items():
        rows.sort(key=lambda r: r["vgs"])
        out[key] = {k: np.array([r[k] for r in rows]) for k in _NUM if k not in ("L", "vsb")}
    return out


def lengths(device: str, corner: str = "tt", vsb: float = 0.0) -> list[float]:
    return sorted(L for (c, L, v) in load(device) if c == corner and math.isclose(v, vsb))


def _curve(device, corner, L, vsb):
    tab = load(device)
    for (c, LL, v), cur in tab.items():
        if c == corner and math.isclose(LL, L, rel_tol=1e-9) and math.isclose(v, vsb, abs_tol=1e-9):
            return cur
    have = sorted({(c, v) for (c, _, v) in tab})
    raise ValueError(f"{device}: no table for corner={corner!r} vsb={vsb} (have {have})")


def _at_vgs(cur, vgs: float) -> dict[str, float]:
    x = cur["vgs"]
    if not (x[0] - 1e-9 <= vgs <= x[-1] + 1e-9):
        raise ValueError(f"vgs={vgs} outside the table ({x[0]}..{x[-1]} V)")
    out = {"vgs": float(vgs)}
    for q in QUANTITIES[1:]:
        y = cur[q]
        out[q] = float(np.exp(np.interp(vgs, x, np.log(y)))) if q in _LOG else float(np.interp(vgs, x, y))
    return out


def _vgs_for_gm_id(cur, gm_id: float) -> float:
    ok = np.nonzero(cur["id_per_w"] >= ID_FLOOR)[0]
    if ok.size < 2:
        raise ValueError("no table points above the current floor")
    g, x = cur["gm_id"][ok[0]:], cur["vgs"][ok[0]:]
    d = np.diff(g)
    rising = np.nonzero(d >= 0)[0]
    i0 = int(rising[-1]) + 1 if rising.size else 0      # start of the monotonic falling branch
    gb, xb = g[i0:], x[i0:]
    if gb.size < 2 or not (gb[-1] <= gm_id <= gb[0]):
        raise ValueError(f"gm/ID={gm_id} outside the monotonic branch of the table "
                         f"({gb[-1]:.3g}..{gb[0]:.3g} 1/V for vgs {xb[0]:.3f}..{xb[-1]:.3f} V)")
    return float(np.interp(gm_id, gb[::-1], xb[::-1]))


def _lookup_exact_L(device, corner, L, gm_id, vgs, vsb):
    cur = _curve(device, corner, L, vsb)
    if vgs is None:
        vgs = _vgs_for_gm_id(cur, gm_id)
    out = _at_vgs(cur, vgs)
    if gm_id is not None:
        out["gm_id"] = float(gm_id)
    return out


def lookup(device: str, corner: str, L: float, gm_id: float | None = None,
           vgs: float | None = None, vsb: float = 0.0) -> dict[str, float]:
    """Device quantities at a target gm/ID (1/V) or a VGS (V; pfet: |VGS|), for L in um.

    Returns dict: vgs, id_per_w (A/um), gm_id (1/V), gm_gds, ft_GHz, cgg_per_w (F/um), vth (V), L.
    """
    if (gm_id is None) == (vgs is None):
        raise ValueError("give exactly one of gm_id or vgs")
    Ls = lengths(device, corner, vsb)
    if not Ls:
        _curve(device, corner, -1, vsb)   # raises with the list of what exists
    exact = [x for x in Ls if math.isclose(x, L, rel_tol=1e-9)]
    if exact:
        out = _lookup_exact_L(device, corner, exact[0], gm_id, vgs, vsb)
    else:
        if not (Ls[0] < L < Ls[-1]):
            raise ValueError(f"L={L} um outside the table ({Ls[0]}..{Ls[-1]} um)")
        lo = max(x for x in Ls if x < L)
        hi = min(x for x in Ls if x > L)
        a = _lookup_exact_L(device, corner, lo, gm_id, vgs, vsb)
        b = _lookup_exact_L(device, corner, hi, gm_id, vgs, vsb)
        t = (math.log(L) - math.log(lo)) / (math.log(hi) - math.log(lo))
        out = {}
        for q in QUANTITIES:
            if q in _LOG:
                out[q] = math.exp((1 - t) * math.log(a[q]) + t * math.log(b[q]))
            else:
                out[q] = (1 - t) * a[q] + t * b[q]
    out["L"] = float(L)
    return out


def at_current(device: str, corner: str, L: float, id_per_w: float, vsb: float = 0.0) -> dict[str, float]:
    """Device quantities at a drain current density ``id_per_w`` (A/um): the lookup dict at the VGS that
    carries it (solved by bisection on the interpolated table; ID/W rises monotonically with VGS)."""
    if not id_per_w > 0:
        raise ValueError("id_per_w must be positive")
    lo, hi = lookup(device, corner, L, vgs=VGS_MIN, vsb=vsb), lookup(device, corner, L, vgs=VGS_MAX, vsb=vsb)
    if not (lo["id_per_w"] <= id_per_w <= hi["id_per_w"]):
        raise ValueError(f"ID/W={id_per_w:.3g} A/um outside the table ({lo['id_per_w']:.3g}..{hi['id_per_w']:.3g})")
    a, b = VGS_MIN, VGS_MAX
    for _ in range(60):
        m = 0.5 * (a + b)
        if lookup(device, corner, L, vgs=m, vsb=vsb)["id_per_w"] < id_per_w:
            a = m
        else:
            b = m
    return lookup(device, corner, L, vgs=0.5 * (a + b), vsb=vsb)


def size(gm: float, gm_id: float, device: str, corner: str, L: float, vsb: float = 0.0) -> dict[str, float]:
    """Size a transistor for transconductance ``gm`` (S) at ``gm_id`` (1/V).

    Returns the lookup dict plus W_um, id_A, gds_S, cgg_F.
    """
    if gm <= 0 or gm_id <= 0:
        raise ValueError("gm and gm_id must be positive")
    p = lookup(device, corner, L, gm_id=gm_id, vsb=vsb)
    i_d = gm / gm_id
    W = i_d / p["id_per_w"]
    p.update(W_um=W, id_A=i_d, gds_S=gm / p["gm_gds"], cgg_F=p["cgg_per_w"] * W)
    return p


def width_for(gm: float, gm_id: float, device: str, corner: str, L: float, vsb: float = 0.0) -> float:
    """W (um) that gives transconductance ``gm`` (S) at ``gm_id`` (1/V)."""
    return size(gm, gm_id, device, corner, L, vsb)["W_um"]


# ----------------------------------------------------------------------------------------- the VDS axis
W_STD = 5.0          # um: the finger width of the standard blocks (and of the |VDS| = 0.9 V tables)
W_TOL = 5e-3         # a finger width within this fraction of a block's is that block's (per-W figures; 114.29/16 vs 7.14)
_CAP_COLS = {"cgg_fF_per_um": "cgg_per_w", "cgd_fF_per_um": "cgd_per_w", "cdg_fF_per_um": "cdg_per_w",
             "cdd_fF_per_um": "cdd_per_w"}


@functools.lru_cache(maxsize=None)
def _load_vds(device: str) -> dict:
    """{(corner, L, w, nf): {"vds": array, "vgs": array, column: 2-D array [vds, vgs]}} (caps in F/um; gm, gds per W)."""
    path = VDS_TABLES.get(device)
    if path is None:
        raise ValueError(f"{device}: no VDS-axis table (have {sorted(VDS_TABLES)})")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; regenerate with: .venv/bin/python -m devices.gmid_sweep --vds")
    groups: dict = {}
    with path.open() as f:
        for r in csv.DictReader(f):
            row = {k: float(v) for k, v in r.items() if k != "corner"}
            for c, q in _CAP_COLS.items():
                row[q] = row.pop(c) * 1e-15
            groups.setdefault((r["corner"], row["L"], row["w"], int(row["nf"])), []).append(row)
    out = {}
    for key, rows in groups.items():
        vds = np.array(sorted({r["vds"] for r in rows}))
        vgs = np.array(sorted({r["vgs"] for r in rows}))
        if len(rows) != vds.size * vgs.size:
            raise ValueError(f"{path.name} {key}: not a full VDS x VGS grid")
        idx = {(r["vds"], r["vgs"]): r for r in rows}
        grid = {}
        for q in ("id_per_w", "gm_id", "gm_gds") + _VDS_LIN:
            grid[q] = np.array([[idx[(a, b)][q] for b in vgs] for a in vds])
        grid["gm_per_w"] = grid["gm_id"] * grid["id_per_w"]
        grid["gds_per_w"] = grid["gm_per_w"] / grid["gm_gds"]
        out[key] = {"vds": vds, "vgs": vgs, **grid}
    return out


def blocks_vds(device: str, corner: str = "tt", nf: int | None = 1) -> list[tuple]:
    """(L, finger W) pairs of the VDS-axis table's blocks at a corner with that nf; nf None: (L, W, nf) of every block."""
    keys = [k for k in _load_vds(device_key(device)) if k[0] == corner]
    if nf is None:
        return sorted((L, w, n) for (_, L, w, n) in keys)
    return sorted((L, w) for (_, L, w, n) in keys if n == nf)


def lengths_vds(device: str, corner: str = "tt", w: float = W_STD) -> list[float]:
    return sorted(L for (L, ww) in blocks_vds(device, corner) if math.isclose(ww, w))


def _block_w(device: str, corner: str, L: float, w: float) -> float | None:
    """The finger width of the nf = 1 block of (L, w) at the corner (w within W_TOL), or None."""
    for a, b in blocks_vds(device, corner):
        if math.isclose(a, L, rel_tol=1e-9) and math.isclose(b, w, rel_tol=W_TOL):
            return b
    return None


def has_block_vds(device: str, corner: str, L: float, w: float) -> bool:
    """The table has the nf = 1 block of (L, finger W) at the corner (W within W_TOL)."""
    return _block_w(device, corner, L, w) is not None


def _nf_ref(device: str, corner: str, L: float, w: float) -> int | None:
    """The nf > 1 block of (L, w) at the corner (None: none; at tt the kit has no nf dependence)."""
    n = [k for (a, b, k) in blocks_vds(device, corner, None)
         if k > 1 and math.isclose(a, L, rel_tol=1e-9) and math.isclose(b, w, rel_tol=1e-9)]
    return max(n) if n else None


@functools.lru_cache(maxsize=None)
def _splines_vds(device: str, corner: str, L: float, w: float, nf: int = 1) -> dict:
    from scipy.interpolate import RectBivariateSpline
    tab = _load_vds(device)
    cur = None
    for (c, LL, ww, n), v in tab.items():
        if c == corner and math.isclose(LL, L, rel_tol=1e-9) and math.isclose(ww, w, rel_tol=1e-9) and n == nf:
            cur = v
    if cur is None:
        raise ValueError(f"{device}: no VDS-axis block for corner={corner!r} L={L} W={w} nf={nf} (have "
                         f"{sorted(k for k in tab if k[0] == corner)})")
    sp = {}
    for q in _VDS_LOG:
        sp[q] = RectBivariateSpline(cur["vds"], cur["vgs"], np.log(cur[q]), kx=3, ky=3, s=0)
    for q in _VDS_LIN:
        sp[q] = RectBivariateSpline(cur["vds"], cur["vgs"], cur[q], kx=3, ky=3, s=0)
    return {"sp": sp, "vds": (float(cur["vds"][0]), float(cur["vds"][-1])),
            "vgs": (float(cur["vgs"][0]), float(cur["vgs"][-1]))}


def _at_block(device, corner, L, w, nf, vgs, vds, only_id=False) -> dict:
    t = _splines_vds(device, corner, L, w, nf)
    g0, g1 = t["vgs"]
    if not (g0 - 1e-9 <= vgs <= g1 + 1e-9):
        raise ValueError(f"vgs={vgs} outside the VDS-axis table ({g0}..{g1} V)")
    vgs = min(max(vgs, g0), g1)
    d0, d1 = t["vds"]
    ev = lambda q, x: float(t["sp"][q](x, vgs)[0, 0])  # noqa: E731
    x = min(max(vds, d0), d1)
    if only_id and d0 <= vds <= d1:
        return {"id_per_w": math.exp(ev("id_per_w", x))}
    out = {q: math.exp(ev(q, x)) for q in _VDS_LOG}
    out.update({q: ev(q, x) for q in _VDS_LIN})
    if vds > d1:
        out["id_per_w"] += out["gds_per_w"] * (vds - d1)
    elif vds < d0:
        # deep triode: ID = a v + b v^2 through the origin with ID and gds of the lowest |VDS|
        i0, g = out["id_per_w"], out["gds_per_w"]
        b = (g * d0 - i0) / d0 ** 2
        a = g - 2 * b * d0
        v = max(vds, 0.0)
        out["id_per_w"] = max(a * v + b * v * v, 1e-30)
        out["gds_per_w"] = max(a + 2 * b * v, 1e-30)
        out["gm_per_w"] *= out["id_per_w"] / i0
    return out


def _mix(a: dict, b: dict, t: float) -> dict:
    """(1 - t) a + t b: log-linear for the positive columns, linear for the capacitances."""
    out = {q: math.exp((1 - t) * math.log(a[q]) + t * math.log(b[q])) for q in _VDS_LOG if q in a}
    out.update({q: (1 - t) * a[q] + t * b[q] for q in _VDS_LIN if q in a})
    return out


def _at_geom(device, corner, L, w, nf, vgs, vds, only_id=False) -> dict:
    """At a table (L, w): the nf = 1 block, or between it and the nf > 1 block linearly in 1 - 1/nf."""
    one = _at_block(device, corner, L, w, 1, vgs, vds, only_id)
    ref = _nf_ref(device, corner, L, w) if nf > 1 else None
    if ref is None:
        return one
    t = (1 - 1 / nf) / (1 - 1 / ref)
    return _mix(one, _at_block(device, corner, L, w, ref, vgs, vds, only_id), t)


def lookup_vds(device: str, corner: str, L: float, vgs: float, vds: float, w: float = W_STD,
               nf: int = 1) -> dict[str, float]:
    """Small-signal figures per W (total) at |VGS| = vgs, |VDS| = vds (VSB = 0) of a device of nf fingers w um wide:
    id_per_w (A/um), gm_per_w, gds_per_w (S/um), gm_id (1/V), gm_gds, cgg_per_w, cgd_per_w, cdg_per_w, cdd_per_w
    (F/um; Cgd = -dQg/dVd, Cdg = -dQd/dVg, Cdd = dQd/dVd, source and body AC ground, no junctions).  nf > 1: between
    the nf = 1 block and the nf = NF_REF block linearly in 1 - 1/nf (the kit's ss/ff corner shifts grow so; at a
    corner without an nf block, tt, the nf = 1 block).  An (L, w) of the table is exact; another L at W_STD is
    interpolated against log L between the W_STD blocks (log of the positive columns, linear for the capacitances);
    anything else raises ValueError."""
    dev = device_key(device)
    if has_block_vds(dev, corner, L, w):
        out = _at_geom(dev, corner, L, _block_w(dev, corner, L, w), nf, vgs, vds)
    else:
        Ls = lengths_vds(dev, corner, w)
        if not math.isclose(w, W_STD) or not Ls or not (Ls[0] < L < Ls[-1]):
            raise ValueError(f"{dev} {corner}: no VDS-axis block for L={L} W={w} and no W={W_STD:g} lengths around it "
                             f"(blocks {blocks_vds(dev, corner, None)})")
        lo, hi = max(x for x in Ls if x < L), min(x for x in Ls if x > L)
        a, b = _at_geom(dev, corner, lo, w, nf, vgs, vds), _at_geom(dev, corner, hi, w, nf, vgs, vds)
        out = _mix(a, b, (math.log(L) - math.log(lo)) / (math.log(hi) - math.log(lo)))
    out["gm_id"] = out["gm_per_w"] / out["id_per_w"]
    out["gm_gds"] = out["gm_per_w"] / out["gds_per_w"]
    out.update(vgs=float(vgs), vds=float(vds), L=float(L), w=float(w), nf=int(nf))
    return out


def ids_vds(device: str, corner: str, L: float, vgs: float, vds: float, w: float = W_STD, nf: int = 1) -> float:
    """ID/W (A/um) at |VGS|, |VDS|: lookup_vds's id_per_w, evaluating only the current at a table (L, w)."""
    dev = device_key(device)
    if not has_block_vds(dev, corner, L, w):
        return lookup_vds(dev, corner, L, vgs, vds, w, nf)["id_per_w"]
    return _at_geom(dev, corner, L, _block_w(dev, corner, L, w), nf, vgs, vds, only_id=True)["id_per_w"]


# ----------------------------------------------------------------------------------------- MOS capacitors
MOSCAP_TABLE = HERE / "gmid_moscap.csv"


@functools.lru_cache(maxsize=None)
def _moscap() -> dict:
    """{(device, corner, L, w): (vgs array, CubicSpline of Cgg per W in F/um)} from gmid_moscap.csv."""
    from scipy.interpolate import CubicSpline
    if not MOSCAP_TABLE.is_file():
        raise FileNotFoundError(f"{MOSCAP_TABLE} is missing; regenerate with: .venv/bin/python -m devices.gmid_sweep --moscap")
    groups: dict = {}
    with MOSCAP_TABLE.open() as f:
        for r in csv.DictReader(f):
            key = (r["device"], r["corner"], float(r["L"]), float(r["w"]), int(float(r["nf"])))
            groups.setdefault(key, []).append((float(r["vgs"]), float(r["cgg_fF_per_um"]) * 1e-15))
    out = {}
    for key, rows in groups.items():
        rows.sort()
        x = np.array([a for a, _ in rows])
        out[key] = (x, CubicSpline(x, np.array([b for _, b in rows])))
    return out


def _moscap_key(k, dev, corner, L, w, nf) -> bool:
    return k[0] == dev and k[1] == corner and math.isclose(k[2], L) and math.isclose(k[3], w) and k[4] == nf


def has_moscap(device: str, corner: str, L: float, w: float, nf: int) -> bool:
    dev = device_key(device)
    return any(_moscap_key(k, dev, corner, L, w, nf) for k in _moscap())


def moscap_cgg(device: str, corner: str, L: float, w: float, nf: int, vgs: float) -> float:
    """Gate capacitance per W (F/um of total W) of a MOS capacitor (drain = source = body) of nf fingers w um wide at
    |VGS| (quasi-static, gmid_moscap.csv; cubic spline over |VGS|).  A block not in the table or |VGS| outside:
    ValueError."""
    dev = device_key(device)
    for k, (x, sp) in _moscap().items():
        if _moscap_key(k, dev, corner, L, w, nf):
            if not (x[0] - 1e-9 <= vgs <= x[-1] + 1e-9):
                raise ValueError(f"vgs={vgs} outside the MOS-capacitor table ({x[0]}..{x[-1]} V)")
            return float(sp(vgs))
    raise ValueError(f"no MOS-capacitor block for {dev} {corner} L={L} W={w} (have {sorted(_moscap())})")
