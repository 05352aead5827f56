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
