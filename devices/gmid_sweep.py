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

The VDS axis (``--vds``, tables gmid_<cell>_vds.csv, read by gmid.lookup_vds): for the lvt pair the gyrator
core is built from, per (L, finger W, nf) of VDS_BLOCKS (nf 1 at every corner, nf NF_REF at ss and ff), VSB = 0
(body on the source, as every nfet of the core), |VDS| in VDS_AXIS, |VGS| 0.2..1.8 V in VGS_STEP_VDS steps.  Per point the DC channel
current (op ``id``) and the 3-terminal small-signal admittance (source and body AC ground) from two AC
runs at 1 MHz: gate driven -> gm = Re Y_dg, Cgg = Im Y_gg / w, Cdg = -Im Y_dg / w; drain driven ->
gds = Re Y_dd, Cdd = Im Y_dd / w, Cgd = -Im Y_gd / w (Y_ij: current into terminal i per volt on j).  No
junctions (ad = as = pd = ps = 0 in the wrapper): Cdd is the intrinsic part plus the overlap.
Columns: corner, L, w (finger W, um), nf, vds, vgs, id_per_w, gm_id, gm_gds, cgg/cgd/cdg/cdd_fF_per_um (fF/um;
per um of total W = w nf).

MOS capacitors (gmid_moscap.csv, gmid.moscap_cgg): drain = source = body, Cgg = Im Y_gg / w at 1 MHz over |VGS|
(VGS_STEP_VDS grid) at the design's bypass devices' (L, finger W, nf) of MOSCAP_BLOCKS.

Run from the repository root:  .venv/bin/python -m devices.gmid_sweep   (or `make devices`)
                               .venv/bin/python -m devices.gmid_sweep --vds   (the VDS-axis and MOS-cap tables)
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



# ---- the VDS axis (gmid_<cell>_vds.csv)
# (L um, finger W um, nf) per device: the core's lengths and finger widths (design/gyrator_core.yaml W/nf: M1, M4,
# M5 4 um; M2, M7, M9, MP2, M3, MPI 5 um; the trim devices MTN 1 um, MTP 2 um), each in the kit's own bin (W = 4
# um lies inside 3-5 um, 5 um on its edge: at L 0.15 the two differ by ~3 % in ID at low VDS; the band-2 pair MPIB /
# MRB of the study-C core: 7.14 um; M6 since the mismatch study, 120/0.25 nf 6: 20 um, its one-finger vbn6 reference
# 20/0.25 halves that mirror's Vth mismatch, analysis/redesign/robust/README.md section 4).  nf = 1 (the bench's
# replica fingers) and nf = NF_REF: at ss and ff the kit's corner shifts grow with the finger count as (1 - 1/nf)
# (measured, L 0.15 W 4: ID +3.2 % at nf 2, +6.1 % at 16, +6.4 % at 64 at ss; -3.6 % at 16 at ff; 0.00 % at tt at
# every nf), so a multi-finger device is read between its nf = 1 and nf = NF_REF blocks, linearly in 1 - 1/nf
# (gmid.lookup_vds); the nf = NF_REF blocks only at NF_CORNERS (tt has no nf dependence).  Kept to these blocks to
# keep the committed files small.
NF_REF = 16
NF_CORNERS = ("ss", "ff")
VDS_BLOCKS = {
    "nfet_lvt": ((0.15, 4.0, 1), (0.15, 5.0, 1), (0.25, 5.0, 1), (0.25, 20.0, 1), (0.5, 1.0, 1),
                 (0.15, 4.0, NF_REF), (0.15, 5.0, NF_REF), (0.25, 5.0, NF_REF), (0.25, 20.0, NF_REF),
                 (0.5, 1.0, NF_REF)),
    "pfet_lvt": ((0.35, 5.0, 1), (0.5, 2.0, 1), (0.5, 7.14, 1), (0.35, 5.0, NF_REF), (0.5, 2.0, NF_REF),
                 (0.5, 7.14, NF_REF)),
}
VDS_DEVICES = tuple(VDS_BLOCKS)
VDS_AXIS = (0.1, 0.2, 0.25, 0.3, 0.4, 0.55, 0.75, 0.95, 1.2)   # |VDS|, V
VGS_STEP_VDS = 0.05                                       # |VGS| grid of the VDS tables, V
N_VGS_VDS = int(round((VGS_STOP - VGS_START) / VGS_STEP_VDS)) + 1
# capacitances written in fF/um (shorter rows); gmid.py converts back to F/um
COLUMNS_VDS = ("corner", "L", "w", "nf", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_fF_per_um",
               "cgd_fF_per_um", "cdg_fF_per_um", "cdd_fF_per_um")
AC_VDS = ("gm_ac", "cgg_ac", "cdg_ac", "gds_ac", "cdd_ac", "cgd_ac")


def block_corners(nf: int) -> tuple:
    return CORNERS if nf == 1 else NF_CORNERS


def vds_table_vgs() -> np.ndarray:
    return VGS_START + VGS_STEP_VDS * np.arange(N_VGS_VDS)


def vds_run_name(dev: str, corner: str, L: float, w: float, nf: int = 1) -> str:
    return f"vds_{dev}_{corner}_L{L:.2f}_W{w:.2f}_nf{nf}".replace(".", "p")


def deck_vds(dev: str, corner: str, L: float, w_um: float = W, nf: int = 1) -> str:
    """One device, corner, L, finger W and nf (total W = w nf): per |VDS| of VDS_AXIS a DC sweep of VGS (op id) and
    the AC runs per VGS point."""
    d = DEVICES[dev]
    s = d["sign"]
    cell = d["cell"]
    w = 2 * math.pi * F_AC
    vgs = vds_table_vgs()
    pts = " ".join(f"{s * v:.4f}" for v in vgs)
    lines = [
        f"* gm/ID VDS axis {cell} corner={corner} W={w_um * nf:g} L={L} nf={nf} VSB=0 T={TEMP}",
        ngspice.lib_line(corner),
        f".temp {TEMP}",
        f".option gmin={GMIN:g}",
        f"Vd d 0 {s * VDS_AXIS[-1]}",
        "Vg g 0 0",
        f"Xm1 d g 0 0 {cell} W={w_um * nf:g} L={L} nf={nf}",
        ".control",
        "save all " + vec(cell, "id"),
    ]
    for k, vds in enumerate(VDS_AXIS):
        lines += [
            f"alter vd dc = {s * vds}",
            f"dc vg {s * VGS_START:.4f} {s * VGS_STOP:.4f} {s * VGS_STEP_VDS:.4f}",
            ngspice.wrdata_lines(f"vds{k}.txt", [vec(cell, "id")]).rstrip("\n"),
            f"foreach v {pts}",
            "  alter vg dc = $v",
            "  alter vg acmag = 1",
            "  alter vd acmag = 0",
            f"  ac lin 1 {F_AC:g} {F_AC:g}",
            "  let gm_ac = real(-i(vd))",
            f"  let cgg_ac = imag(-i(vg))/{w:.10g}",
            f"  let cdg_ac = imag(i(vd))/{w:.10g}",
            "  print gm_ac cgg_ac cdg_ac",
            "  alter vg acmag = 0",
            "  alter vd acmag = 1",
            f"  ac lin 1 {F_AC:g} {F_AC:g}",
            "  let gds_ac = real(-i(vd))",
            f"  let cdd_ac = imag(-i(vd))/{w:.10g}",
            f"  let cgd_ac = imag(i(vg))/{w:.10g}",
            "  print gds_ac cdd_ac cgd_ac",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs_vds(devices=VDS_DEVICES, run_root: Path = OUT_DIR):
    out = []
    for dev in devices:
        for L, w, nf in VDS_BLOCKS[dev]:
            for corner in block_corners(nf):
                name = vds_run_name(dev, corner, L, w, nf)
                out.append(((dev, corner, L, w, nf),
                            (deck_vds(dev, corner, L, w, nf), run_root / name, name,
                             {"expect_files": [f"vds{k}.txt" for k in range(len(VDS_AXIS))],
                              "expect": list(AC_VDS)})))
    return out


def reduce_vds(dev: str, corner: str, L: float, w_um: float, nf: int, res: ngspice.Result) -> list[dict]:
    """One VDS-axis run -> table rows; raises on anything implausible (fail closed)."""
    cell = DEVICES[dev]["cell"]
    vgs = vds_table_vgs()
    npt, nv = len(vgs), len(VDS_AXIS)
    ss = {q: np.array(res.series.get(q, [])) for q in AC_VDS}
    for q, a in ss.items():
        if a.size != npt * nv:
            raise ngspice.NgspiceError(f"{res.name}: {a.size} values of {q}, expected {npt * nv}")
    for q in ("gm_ac", "gds_ac", "cgg_ac"):
        if not np.all(ss[q] > 0):
            raise ngspice.NgspiceError(f"{res.name}: non-positive {q}")
    rows = []
    for k, vds in enumerate(VDS_AXIS):
        t = res.wrdata(f"vds{k}.txt")
        if len(t) != npt:
            raise ngspice.NgspiceError(f"{res.name}: {len(t)} DC points at VDS {vds}, expected {npt}")
        if not np.allclose(np.abs(t["v-sweep"]), vgs, atol=1e-6):
            raise ngspice.NgspiceError(f"{res.name}: unexpected VGS grid at VDS {vds}")
        idd = np.abs(t[vec(cell, "id")])
        if np.any(idd <= 0):
            raise ngspice.NgspiceError(f"{res.name}: zero drain current at VDS {vds}")
        sl = slice(k * npt, (k + 1) * npt)
        gm, cgg, cdg, gds, cdd, cgd = (ss[q][sl] for q in AC_VDS)
        wt = w_um * nf
        for i, v in enumerate(vgs):
            rows.append({"corner": corner, "L": L, "w": w_um, "nf": nf, "vds": vds, "vgs": round(float(v), 4),
                         "id_per_w": idd[i] / wt, "gm_id": gm[i] / idd[i], "gm_gds": gm[i] / gds[i],
                         "cgg_fF_per_um": cgg[i] / wt * 1e15, "cgd_fF_per_um": cgd[i] / wt * 1e15,
                         "cdg_fF_per_um": cdg[i] / wt * 1e15, "cdd_fF_per_um": cdd[i] / wt * 1e15})
    return rows


def vds_table_path(dev: str, out: Path = DEVICES_DIR) -> Path:
    return out / f"gmid_{DEVICES[dev]['cell'].replace('sky130_fd_pr__', '')}_vds.csv"


def _block_key(corner: str, L: float, w: float, nf: int) -> tuple:
    """A block's key as its CSV text (corner, L, w, nf columns)."""
    return (corner, fmt("L", L), fmt("w", w), fmt("nf", nf))


def read_vds_blocks(path: Path) -> dict[tuple, list[str]]:
    """The existing table's lines per block key (text, verbatim); raises on another header or a block that is not
    in VDS_BLOCKS (fail closed: --missing never drops or reorders what it does not know)."""
    lines = path.read_text().splitlines()
    if not lines or lines[0] != ",".join(COLUMNS_VDS):
        raise ValueError(f"{path}: header is not {COLUMNS_VDS}")
    out: dict[tuple, list[str]] = {}
    for ln in lines[1:]:
        c = ln.split(",")
        out.setdefault(tuple(c[:4]), []).append(ln)
    return out


def main_vds(out: Path, workers, devices=VDS_DEVICES, run_root: Path = OUT_DIR, missing: bool = False) -> int:
    """missing: run only the blocks of VDS_BLOCKS that the existing table in `out` lacks; every existing block's
    lines are kept verbatim, and the file is written in the order a full run writes it."""
    t0 = time.monotonic()
    js = jobs_vds(devices, run_root)
    have: dict[str, dict[tuple, list[str]]] = {}
    if missing:
        for dev in devices:
            path = vds_table_path(dev, out)
            have[dev] = read_vds_blocks(path) if path.is_file() else {}
            want = {_block_key(*key[1:]) for key, _ in js if key[0] == dev}
            extra = set(have[dev]) - want
            if extra:
                raise ValueError(f"{path}: blocks not in VDS_BLOCKS {sorted(extra)}")
        js_run = [(key, j) for key, j in js if _block_key(*key[1:]) not in have[key[0]]]
    else:
        js_run = js
    results = ngspice.run_many([j for _, j in js_run], workers=workers) if js_run else []
    new = {key: reduce_vds(*key, res) for (key, _), res in zip(js_run, results)}
    out.mkdir(parents=True, exist_ok=True)
    for dev in devices:
        path = vds_table_path(dev, out)
        if missing:
            text = [",".join(COLUMNS_VDS)]
            for key, _ in js:
                if key[0] != dev:
                    continue
                if key in new:
                    text += [",".join(fmt(c, r[c]) for c in COLUMNS_VDS) for r in new[key]]
                else:
                    text += have[dev][_block_key(*key[1:])]
            path.write_text("\n".join(text) + "\n")
            n = len(text) - 1
        else:
            rr = [r for key, _ in js if key[0] == dev for r in new[key]]
            write_csv(path, rr, COLUMNS_VDS)
            n = len(rr)
        print(f"wrote {path} ({n} rows, {path.stat().st_size / 1024:.0f} kB)")
    cpu = sum(r.elapsed_s for r in results)
    print(f"{len(results)} ngspice runs (VDS axis), wall {time.monotonic() - t0:.1f} s, sum of run times {cpu:.1f} s")
    return 0


# ---- MOS capacitors (gmid_moscap.csv): drain = source = body, the gate against the rest, at the design's bypass
# devices' (L, finger W) (design/gyrator_core.yaml MCB2, MCBP); quasi-static Cgg over |VGS| at VDS = 0
MOSCAP_BLOCKS = {"nfet": ((4.0, 10.0, 70),), "pfet_lvt": ((4.0, 10.0, 100), (4.0, 10.0, 50))}   # (L, finger W, nf)
COLUMNS_MOSCAP = ("device", "corner", "L", "w", "nf", "vgs", "cgg_fF_per_um")
MOSCAP_TABLE = DEVICES_DIR / "gmid_moscap.csv"


def deck_moscap(dev: str, corner: str, L: float, w_um: float, nf: int) -> str:
    d = DEVICES[dev]
    s = d["sign"]
    w = 2 * math.pi * F_AC
    pts = " ".join(f"{s * v:.4f}" for v in vds_table_vgs())
    return "\n".join([
        f"* MOS capacitor {d['cell']} corner={corner} W={w_um * nf:g} L={L} nf={nf}: d = s = b",
        ngspice.lib_line(corner), f".temp {TEMP}", f".option gmin={GMIN:g}",
        "Vg g 0 0 ac 1", f"Xm1 0 g 0 0 {d['cell']} W={w_um * nf:g} L={L} nf={nf}",
        ".control", f"foreach v {pts}", "  alter vg dc = $v", f"  ac lin 1 {F_AC:g} {F_AC:g}",
        f"  let cgg_ac = imag(-i(vg))/{w:.10g}", "  print cgg_ac", "end", ".endc", ".end"]) + "\n"


def jobs_moscap(run_root: Path = OUT_DIR):
    out = []
    for dev, blocks in MOSCAP_BLOCKS.items():
        for corner in CORNERS:
            for L, w, nf in blocks:
                name = f"moscap_{dev}_{corner}_L{L:.2f}_W{w:.2f}_nf{nf}".replace(".", "p")
                out.append(((dev, corner, L, w, nf), (deck_moscap(dev, corner, L, w, nf), run_root / name, name,
                                                      {"expect": ["cgg_ac"]})))
    return out


def main_moscap(out: Path, workers, run_root: Path = OUT_DIR) -> int:
    t0 = time.monotonic()
    js = jobs_moscap(run_root)
    results = ngspice.run_many([j for _, j in js], workers=workers)
    rows = []
    vgs = vds_table_vgs()
    for ((dev, corner, L, w, nf), _), res in zip(js, results):
        c = np.array(res.series.get("cgg_ac", []))
        if c.size != vgs.size or not np.all(c > 0):
            raise ngspice.NgspiceError(f"{res.name}: {c.size} Cgg values (expected {vgs.size}, all > 0)")
        rows += [{"device": dev, "corner": corner, "L": L, "w": w, "nf": nf, "vgs": round(float(v), 4),
                  "cgg_fF_per_um": c[i] / (w * nf) * 1e15} for i, v in enumerate(vgs)]
    out.mkdir(parents=True, exist_ok=True)
    path = out / MOSCAP_TABLE.name
    write_csv(path, rows, COLUMNS_MOSCAP)
    print(f"wrote {path} ({len(rows)} rows, {path.stat().st_size / 1024:.0f} kB); {len(results)} ngspice runs, "
          f"wall {time.monotonic() - t0:.1f} s")
    return 0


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
    if col in ("corner", "device"):
        return str(v)
    if col in ("L", "vsb", "vds", "w", "nf"):
        return f"{v:g}"
    if col == "vgs":
        return f"{v:.3f}"
    return f"{v:.4g}"


def write_csv(path: Path, rows: list[dict], columns=COLUMNS) -> None:
    with path.open("w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(columns)
        for r in rows:
            w.writerow([fmt(c, r[c]) for c in columns])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=None, help="ngspice processes (default min(usable CPUs, 4))")
    ap.add_argument("--out", type=Path, default=DEVICES_DIR, help="where the CSV tables go")
    ap.add_argument("--vds", action="store_true", help="the VDS-axis tables (gmid_<cell>_vds.csv) and the MOS "
                    "capacitor table (gmid_moscap.csv) instead")
    ap.add_argument("--moscap", action="store_true", help="the MOS capacitor table (gmid_moscap.csv) only")
    ap.add_argument("--run-root", type=Path, default=OUT_DIR, help="where the run folders go (under build/)")
    ap.add_argument("--missing", action="store_true", help="the VDS-axis tables only, running only the blocks of "
                    "VDS_BLOCKS the existing tables in --out lack (existing lines kept verbatim; no MOS capacitors)")
    a = ap.parse_args(argv)
    if a.missing:
        return main_vds(a.out, a.workers, run_root=a.run_root, missing=True)
    if a.vds:
        return main_vds(a.out, a.workers, run_root=a.run_root) or main_moscap(a.out, a.workers, a.run_root)
    if a.moscap:
        return main_moscap(a.out, a.workers, a.run_root)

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
