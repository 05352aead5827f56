"""gm/ID characterisation of sky130_fd_pr__nfet_01v8 / pfet_01v8 / nfet_01v8_lvt / pfet_01v8_lvt.

One ngspice run (own folder under build/devices/) per device, corner and L,
at |VDS| = 0.9 V, W = 5 um, nf = 1, 27 C; the nfets at VSB = 0 and 0.3 V, the
pfets at VSB = 0.  L = 0.15..1.0 um, except pfet_01v8_lvt: 0.35, 0.5, 1.0 um
(the kit has no bin below 0.35 um for it).  Each run does, per VSB:

1. a DC sweep of VGS 0.2..1.8 V in 5 mV steps that writes the BSIM4 operating
   point of the instance inside the kit's subcircuit wrapper,
   ``@m.xm1.msky130_fd_pr__<dev>[gm|gds|id|cgg|cgso|cgdo|vth]``, plus the
   terminal current, to build/devices/<run>/sweep_vsb<k>.txt (wrdata);
2. at every table point (25 mV steps) two small-signal AC runs at 1 MHz:
   gate driven -> gm = Re(-i(vd)), Cgg = Im(i(vg))/w; drain driven -> gds = Re(-i(vd)).

Why both: the op-point ``gm`` and ``gds`` are the intrinsic values, before
the source/drain diffusion resistances that the kit's wrapper sets
(nrs = nrd = 0.14/W squares, rsh = 89.1*nf/W + 443.5 ohm/sq, about 13 ohm per
side at W = 5 um) and that have no node of their own.  What a circuit sees (AC
analysis, a finite difference of the DC drain current, a transient) is lower by
a common factor: up to about 5 % at VGS = 1 V and 9 % at 1.8 V for L = 0.15 um,
well under 1 % for L >= 0.5 um (with nrd = nrs = 0 on the instance the two
agree exactly).  The op-point ``cgg`` is the intrinsic charge
derivative only (the overlaps are ``cgso``/``cgdo``).  So the table takes
gm, gds and Cgg from the AC runs (terminal values; gm/gds is nearly the same
either way), ID and Vth from the operating point (ID: channel current; the
terminal current differs by junction leakage only).  ``.option gmin=1e-15``:
ngspice puts gmin across each junction and the default 1e-12 S shows up in the
AC gds deep in weak inversion.

Columns: corner, L (um), vsb (V), vgs (V; pfet |VGS|), id_per_w (A/um),
gm_id (1/V), gm_gds, ft_GHz = gm/(2 pi Cgg), cgg_per_w (F/um, intrinsic +
overlap), vth (V; pfet |Vth|).

Run from the repository root:  .venv/bin/python -m devices.gmid_sweep   (or `make devices`)
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pgflow import ngspice, paths  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)    # um, the default L list
# L list per device: the kit's pfet_01v8_lvt has no model bin below L = 0.35 um
# (its tt/ss/ff bins start at lmin = 0.35 um), so its table starts there.
LENGTHS_PFET_LVT = (0.35, 0.5, 1.0)             # um
DEVICES = {
    "nfet": {"cell": "sky130_fd_pr__nfet_01v8", "sign": +1, "vsb": (0.0, 0.3), "L": LENGTHS},
    "pfet": {"cell": "sky130_fd_pr__pfet_01v8", "sign": -1, "vsb": (0.0,), "L": LENGTHS},
    "nfet_lvt": {"cell": "sky130_fd_pr__nfet_01v8_lvt", "sign": +1, "vsb": (0.0, 0.3), "L": LENGTHS},
    "pfet_lvt": {"cell": "sky130_fd_pr__pfet_01v8_lvt", "sign": -1, "vsb": (0.0,), "L": LENGTHS_PFET_LVT},
}
W = 5.0            # um, one finger
NF = 1
VDS = 0.9          # |VDS|
TEMP = 27.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.8, 0.005
THIN = 5           # table keeps every THIN-th sweep point (25 mV)
N_SWEEP = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1

PARAMS = ("gm", "gds", "id", "cgg", "cgso", "cgdo", "vth")   # op-point names that work (BSIM4v5 in ngspice 45)
F_AC = 1e6        # Hz, small-signal frequency for gm/gds/Cgg (quasi-static model: any low f gives the same)
GMIN = 1e-15      # S; ngspice puts gmin across every junction: the default 1e-12 S would show up in gds deep in weak inversion
STATS_FLOOR = 1e-12  # A/um: the printed op-point vs AC statistics skip fA-level points
COLUMNS = ("corner", "L", "vsb", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_GHz", "cgg_per_w", "vth")

DEVICES_DIR = Path(__file__).resolve().parent
OUT_DIR = paths.BUILD / "devices"


def inst(cell: str) -> str:
    """Name of the BSIM4 instance inside the kit's subcircuit for instance Xm1."""
    return f"@m.xm1.m{cell}"


def vec(cell: str, p: str) -> str:
    return f"{inst(cell)}[{p}]"


def run_name(dev: str, corner: str, L: float) -> str:
    return f"{dev}_{corner}_L{L:.2f}".replace(".", "p")


def table_vgs() -> np.ndarray:
    return VGS_START + VGS_STEP * np.arange(0, N_SWEEP, THIN)


def deck(dev: str, corner: str, L: float) -> str:
    d = DEVICES[dev]
    s = d["sign"]
    cell = d["cell"]
    vecs = [vec(cell, p) for p in PARAMS] + ["i(vd)"]
    pts = " ".join(f"{s * v:.4f}" for v in table_vgs())
    lines = [
        f"* gm/ID sweep {cell} corner={corner} W={W} L={L} nf={NF} |VDS|={VDS} T={TEMP}",
        ngspice.lib_line(corner),
        f".temp {TEMP}",
        f".option gmin={GMIN:g}",
        f"Vd d 0 {s * VDS}",
        "Vg g 0 0",
        "Vb b 0 0",
        f"Xm1 d g 0 b {cell} W={W} L={L} nf={NF}",
        ".control",
        "save all " + " ".join(vec(cell, p) for p in PARAMS),
    ]
    for k, vsb in enumerate(d["vsb"]):
        # source at 0 V: VSB = -Vb for the nfet; the pfet body is tied to the source.
        lines += [
            f"alter vb dc = {-s * vsb}",
            f"dc vg {s * VGS_START} {s * VGS_STOP} {s * VGS_STEP}",
            ngspice.wrdata_lines(f"sweep_vsb{k}.txt", vecs).rstrip("\n"),
            f"foreach v {pts}",
            "  alter vg dc = $v",
            "  alter vg acmag = 1",
            "  alter vd acmag = 0",
            f"  ac lin 1 {F_AC:g} {F_AC:g}",
            "  let gm_ac = real(-i(vd))",
            f"  let cgg_ac = -imag(i(vg))/(2*pi*{F_AC:g})",
            "  print gm_ac cgg_ac",
            "  alter vg acmag = 0",
            "  alter vd acmag = 1",
            f"  ac lin 1 {F_AC:g} {F_AC:g}",
            "  let gds_ac = real(-i(vd))",
            "  print gds_ac",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    out = []
    for dev in DEVICES:
        for corner in CORNERS:
            for L in DEVICES[dev]["L"]:
                name = run_name(dev, corner, L)
                files = [f"sweep_vsb{k}.txt" for k in range(len(DEVICES[dev]["vsb"]))]
                out.append(((dev, corner, L),
                            (deck(dev, corner, L), OUT_DIR / name, name,
                             {"expect_files": files, "expect": ["gm_ac", "cgg_ac", "gds_ac"]})))
    return out


def reduce_run(dev: str, corner: str, L: float, res: ngspice.Result) -> tuple[list[dict], dict]:
    """One run -> (table rows, statistics of op-point vs small-signal); raises on anything implausible."""
    d = DEVICES[dev]
    cell = d["cell"]
    npt = len(table_vgs())
    nv = len(d["vsb"])
    ss = {q: np.array(res.series.get(q, [])) for q in ("gm_ac", "cgg_ac", "gds_ac")}
    for q, a in ss.items():
        if a.size != npt * nv:
            raise ngspice.NgspiceError(f"{res.name}: {a.size} values of {q}, expected {npt * nv}")
        if not np.all(a > 0):
            raise ngspice.NgspiceError(f"{res.name}: non-positive {q}")
    rows = []
    stats = {"gm_op_over_ac": [], "gds_op_over_ac": [], "cgg_op_over_ac": [], "id_op_over_terminal": []}
    for k, vsb in enumerate(d["vsb"]):
        t = res.wrdata(f"sweep_vsb{k}.txt")
        if len(t) != N_SWEEP:
            raise ngspice.NgspiceError(f"{res.name}: {len(t)} sweep points, expected {N_SWEEP}")
        vgs = d["sign"] * t["v-sweep"]
        if not np.allclose(vgs, VGS_START + VGS_STEP * np.arange(N_SWEEP), atol=1e-9):
            raise ngspice.NgspiceError(f"{res.name}: unexpected VGS grid")
        p = {q: t[vec(cell, q)] for q in PARAMS}
        for q in ("gm", "id"):
            if not (np.all(p[q] > 0) or np.all(p[q] < 0)):
                raise ngspice.NgspiceError(f"{res.name}: op-point {q} changes sign along the sweep")
        sel = slice(0, N_SWEEP, THIN)
        idd = np.abs(p["id"])[sel]
        i_term = np.abs(t["i(vd)"])[sel]
        gm_op, gds_op = np.abs(p["gm"])[sel], np.abs(p["gds"])[sel]
        cgg_op = (p["cgg"] + p["cgso"] + p["cgdo"])[sel]
        vth = np.abs(p["vth"])[sel]
        gm, cgg, gds = (ss[q][k * npt:(k + 1) * npt] for q in ("gm_ac", "cgg_ac", "gds_ac"))
        if np.any(idd <= 0):
            raise ngspice.NgspiceError(f"{res.name}: zero drain current")
        big = idd / W >= STATS_FLOOR
        stats["gm_op_over_ac"] += list(gm_op[big] / gm[big])
        stats["gds_op_over_ac"] += list(gds_op[big] / gds[big])
        stats["cgg_op_over_ac"] += list(cgg_op[big] / cgg[big])
        stats["id_op_over_terminal"] += list(idd[big] / i_term[big])
        for i, v in enumerate(vgs[sel]):
            rows.append({
                "corner": corner, "L": L, "vsb": vsb, "vgs": round(float(v), 4),
                "id_per_w": idd[i] / W,
                "gm_id": gm[i] / idd[i],
                "gm_gds": gm[i] / gds[i],
                "ft_GHz": gm[i] / (2 * math.pi * cgg[i]) / 1e9,
                "cgg_per_w": cgg[i] / W,
                "vth": float(vth[i]),
            })
    return rows, stats


def fmt(col: str, v) -> str:
    if col == "corner":
        return str(v)
    if col in ("L", "vsb"):
        return f"{v:g}"
    if col == "vgs":
        return f"{v:.3f}"
    return f"{v:.4g}"


def write_csv(path: Path, rows: list[dict]) -> None:
    with path.open("w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([fmt(c, r[c]) for c in COLUMNS])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=None, help="ngspice processes (default min(usable CPUs, 4))")
    ap.add_argument("--out", type=Path, default=DEVICES_DIR, help="where the CSV tables go")
    a = ap.parse_args(argv)

    t0 = time.monotonic()
    js = jobs()
    results = ngspice.run_many([j for _, j in js], workers=a.workers)
    elapsed = time.monotonic() - t0
    rows: dict[str, list[dict]] = {dev: [] for dev in DEVICES}
    stats: dict[str, list[tuple]] = {}
    for (key, _), res in zip(js, results):
        dev, corner, L = key
        rr, st = reduce_run(dev, corner, L, res)
        rows[dev] += rr
        for q, v in st.items():
            stats.setdefault(q, []).extend((x, dev, corner, L) for x in v)
    a.out.mkdir(parents=True, exist_ok=True)
    for dev, rr in rows.items():
        path = a.out / f"gmid_{DEVICES[dev]['cell'].replace('sky130_fd_pr__', '')}.csv"
        write_csv(path, rr)
        print(f"wrote {path} ({len(rr)} rows, {path.stat().st_size / 1024:.0f} kB)")
    print(f"op-point value / small-signal (AC) value, table points with ID/W >= {STATS_FLOOR:g} A/um (min .. max):")
    for q, v in stats.items():
        lo, hi = min(v), max(v)
        print(f"  {q:22s} {lo[0]:.4f} ({lo[1]} {lo[2]} L={lo[3]}) .. {hi[0]:.4f} ({hi[1]} {hi[2]} L={hi[3]})")
    cpu = sum(r.elapsed_s for r in results)
    print(f"{len(results)} ngspice runs, wall {elapsed:.1f} s, sum of run times {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
