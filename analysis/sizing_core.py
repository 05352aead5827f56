"""gm/ID sizing report of the committed gyrator core: every FET of design/gyrator_core.yaml at the hand operating
point of analysis/core_model.py (bias from spec/gyrator_core.yaml, KCL, the committed gm/ID tables).

    PYTHONPATH=. .venv/bin/python analysis/sizing_core.py            # writes analysis/sizing_report_core.md

Per FET: the current (hand KCL), |VGS| and |VDS| (hand node levels), the current density, gm/ID, gm, gds, the
intrinsic gain gm/gds, fT and Cgg, all from the VDS-axis tables at its |VGS| and |VDS| (core_model._fet_figures), and
the bias replicas of the bench.  When build/gyrator_core/model_vs_schematic.json exists (analysis/
core_model_vs_schematic.py), the schematic's own figures at trim 0 are printed beside (drain current, terminal gm
and gds measured on the schematic's operating point, VDS) with the difference -- the independent check of the
sizing.  Options: --corner, --vdd, --trim-uA, --out (- : print only).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis import core_model as cm  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

REPORT = REPO / "analysis" / "sizing_report_core.md"
MVS_JSON = BUILD / "gyrator_core" / "model_vs_schematic.json"


def _f(x, fmt):
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else format(x, fmt)


def _pct(a, b):
    if a is None or b is None or not (isinstance(b, (int, float)) and b):
        return "-"
    return f"{100 * (a - b) / abs(b):+.1f}"


def report(d: cm.Design, sch_devices: dict | None = None, sch_source: str = "") -> str:
    core, bias = cm.load_core(), cm.load_bias()
    op = d.op()
    out = [f"# gm/ID sizing report of the committed core ({d.corner}, {d.vdd:g} V, trim {d.trim_A * 1e6:+.1f} uA)",
           "",
           f"Written by `analysis/sizing_core.py` from `{core.source}` (devices), `{bias.source}` (bench bias: "
           f"I1 {bias.I1 * 1e6:.0f} uA, I6 {bias.I6 * 1e6:.0f} uA, I_MP2 {bias.IMP2 * 1e6:.0f} uA, V1 {bias.V1:g} V, "
           f"vg3 {bias.VG3:g} V) and the committed gm/ID tables with their VDS axis (`devices/gmid_*_vds.csv`, each "
           "FET at its own |VGS|, |VDS| and finger width, VSB 0, 27 C).  "
           "The hand operating point and what is assumed: `analysis/core_model.py` (docstring).",
           "", "## Hand operating point", ""]
    out += [f"- {n}" for n in op.notes]
    out += ["", "## Devices (tables at each device's |VGS| and |VDS|)", "",
            "| FET | model | W/L um | nf | ID uA | ID/W uA/um | VGS V | VDS V | gm/ID 1/V | gm mS | gds mS | gm/gds | "
            "fT GHz | Cgg fF |", "|" + "---|" * 14]
    for f in core.fets:
        p = op.dev[f.name]
        if f.d == f.s == f.b:
            out.append(f"| {f.name} | {f.model} | {f.W:g}/{f.L:g} | {f.nf} | MOS capacitor | | {p['vgs']:.3f} | | | | | "
                       f"| | {p['cgg'] * 1e15:.0f} |")
            continue
        on = p["on"]
        out.append(f"| {f.name} | {f.model} | {f.W:g}/{f.L:g} | {f.nf} | {p['id'] * 1e6:.1f} | "
                   f"{_f(p['id'] / f.W * 1e6 if on else None, '.2f')} | {_f(op.vgs.get(f.name) if on else None, '.3f')} | "
                   f"{_f(op.vds.get(f.name), '.3f')} | {_f(p['gm_id'] if on else None, '.2f')} | "
                   f"{_f(p['gm'] * 1e3 if on else None, '.3f')} | {_f(p['gds'] * 1e3 if on else None, '.4f')} | "
                   f"{_f(p['gm_gds'] if on else None, '.1f')} | {_f(p['ft_GHz'] if on else None, '.2f')} | "
                   f"{p['cgg'] * 1e15:.1f} |")
    off = [f.name for f in core.fets if not op.dev[f.name]["on"] and not f.d == f.s == f.b]
    out += ["", f"Off at this point (band {d.band}, trim {d.trim_A * 1e6:+.1f} uA; no current): {', '.join(off) or 'none'}; "
            "their capacitances (and GDS_OFF_S) are in the model.", "", "## Bench replicas (one finger of the mirrored device)", "",
            "| replica | of | W/L um | ID uA | gm/ID | gm mS | gds mS |", "|---|---|---|---|---|---|---|"]
    for pin, dev, _ in cm.load_bench().replicas:
        p = op.dev[f"R:{pin}"]
        f = p["fet"]
        out.append(f"| {pin} | {dev} | {f.W:g}/{f.L:g} | {p['id'] * 1e6:.1f} | {_f(p['gm_id'] if p['on'] else None, '.2f')} "
                   f"| {p['gm'] * 1e3:.3f} | {p['gds'] * 1e3:.4f} |")
    if sch_devices:
        out += ["", f"## Against the schematic (trim 0; {sch_source})", "",
                "Schematic figures: the drain current of its operating point, the terminal gm (Y_dg) and gds (Y_dd) "
                "measured on each FET alone at the schematic's operating point (`analysis/core_model_vs_schematic.py`).", "",
                "| FET | ID uA hand | sch | d% | gm mS tables | sch | d% | gds mS tables | sch | d% | VDS V hand | sch |",
                "|" + "---|" * 12]
        for name, s in sch_devices.items():
            if not s["id_uA_sch"] > 1.0:
                continue
            out.append(f"| {name} | {s['id_uA_model']:.1f} | {s['id_uA_sch']:.1f} | {_pct(s['id_uA_model'], s['id_uA_sch'])} "
                       f"| {s['gm_mS_model']:.3f} | {s['gm_mS_sch']:.3f} | {_pct(s['gm_mS_model'], s['gm_mS_sch'])} "
                       f"| {s['gds_mS_model']:.4f} | {s['gds_mS_sch']:.4f} | {_pct(s['gds_mS_model'], s['gds_mS_sch'])} "
                       f"| {_f(s['vds_V_model'], '.3f')} | {s['vds_V_sch']:.3f} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--trim-uA", type=float, default=0.0)
    ap.add_argument("--out", default=str(REPORT))
    a = ap.parse_args(argv)
    d = cm.Design(corner=a.corner, vdd=a.vdd, trim_A=a.trim_uA * 1e-6)
    sch, src = None, ""
    if MVS_JSON.is_file() and (a.corner, a.vdd, a.trim_uA) == ("tt", 1.8, 0.0):
        fig = json.loads(MVS_JSON.read_text())
        devs = fig.get("devices") or {}
        sch = devs.get("band1 +0.0", devs.get("+0.0"))
        src = f"{fig.get('schematic_netlist')}, {MVS_JSON.relative_to(REPO)}"
    text = report(d, sch, src)
    print(text)
    if a.out != "-":
        Path(a.out).write_text(text)
        print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
