"""The MiM's plate parasitics as Magic extracts them, against the MiM's size (issue 12, item 1: the
parasitics model's capacitance of a resized MiM).

    PYTHONPATH=. .venv/bin/python analysis/parasitics/mim_plate.py [--sizes 10,22.21,49.85] [--out DIR]

For each capm size w x w (um): one cell holding layout/primitives.py's mim_cap inside a ptap ring (VSS),
pins CTOP / CBOT / VSS, extracted C-only by pgflow.pex (Magic, the flow's deck); prints per size the
bottom plate's capacitance to VSS (the substrate), the top plate's, and the top-bottom coupling Magic
adds beside the MiM device (the project's find magic_mim_overlap), and fits the bottom plate's
capacitance as a x (bottom-plate area) + p x (its perimeter), the plate being capm + m3_capm_enc on
every side (the tab left out: it is the same at every size of the same l).  Writes DIR/mim_plate.json.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np

REPO = Path(__file__).resolve().parents[2]
for p in (REPO, REPO / "layout"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))
import primitives as P  # noqa: E402
from pgflow import pex as X  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

ENC = P.RULES["m3_capm_enc"] / 1000.0
MARGIN = 3.0


def build(w: float, d: Path) -> tuple[Path, str]:
    top = f"mimpl_{str(w).replace('.', 'p')}"
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    mim = P.mim_cap(ly, w, w, name=f"mim_{top}").place(cell, 0, 0)
    keep = mim.bbox().enlarged(P.um(MARGIN), P.um(MARGIN))
    ring = P.ptap_ring(ly, keep, width=0.34, name=f"ring_{top}").place(cell, 0, 0)
    b = ring.box("B")
    P.pin(cell, "met1", kdb.Box(b.left + 1000, b.bottom, b.left + 1500, b.top), "VSS")
    P.pin(cell, "met4", mim.boxes("CTOP")[1], "CTOP")
    P.pin(cell, "met3", mim.box("CBOT", "met3"), "CBOT")
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{top}.gds"
    ly.write(str(gds))
    return gds, top


def caps(spice: Path) -> dict:
    out = {}
    for ln in spice.read_text().splitlines():
        if ln.startswith(("C", "c")):
            _, n1, n2, v = X._cap_fields(ln)
            a, b = sorted((X.net_of(n1), X.net_of(n2)))
            out[(a, b)] = out.get((a, b), 0.0) + v
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--sizes", default="10,22.21,49.85")
    ap.add_argument("--out", default=str(BUILD / "mim_plate"))
    a = ap.parse_args(argv)
    d = Path(a.out)
    rows = []
    for w in [float(x) for x in a.sizes.split(",")]:
        gds, top = build(w, d / "gds")
        r = X.pex(gds, top, "c", out_dir=d / top, run_dir=d / top / "run")
        if not r.ok:
            print(f"{top}: extraction failed: {r.reasons}", file=sys.stderr)
            return 1
        c = caps(r.spice)
        bw = w + 2 * ENC
        row = dict(w_um=w, plate_area_um2=bw * bw, plate_perim_um=4 * bw,
                   cbot_vss_fF=c.get(("cbot", "vss"), 0.0) * 1e15, ctop_vss_fF=c.get(("ctop", "vss"), 0.0) * 1e15,
                   ctop_cbot_fF=c.get(("cbot", "ctop"), 0.0) * 1e15, all={f"{k[0]}-{k[1]}": v * 1e15 for k, v in c.items()})
        rows.append(row)
        print(f"w {w:6.2f} um: CBOT-VSS {row['cbot_vss_fF']:7.2f} fF, CTOP-VSS {row['ctop_vss_fF']:6.2f} fF, "
              f"CTOP-CBOT (beside the device) {row['ctop_cbot_fF']:7.2f} fF")
    A = np.array([[r["plate_area_um2"], r["plate_perim_um"], 1.0] for r in rows])
    y = np.array([r["cbot_vss_fF"] for r in rows])
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    ov = [r["ctop_cbot_fF"] / (r["w_um"] ** 2) * 1e3 for r in rows]
    fit = dict(area_aF_per_um2=coef[0] * 1e3, perim_aF_per_um=coef[1] * 1e3, const_fF=coef[2],
               overlap_aF_per_um2_capm=ov)
    print(f"bottom plate to VSS = {fit['area_aF_per_um2']:.2f} aF/um2 x area + {fit['perim_aF_per_um']:.2f} aF/um "
          f"x perimeter + {fit['const_fF']:.2f} fF; top-bottom beside the device per capm area: "
          + ", ".join(f"{x:.1f}" for x in ov) + " aF/um2")
    (d / "mim_plate.json").write_text(json.dumps(dict(rows=rows, fit=fit), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
