"""gm/ID sizing of gyrator_core from the devices/ tables, and the hand predictions for the benches.

Forward (always): every FET of design/gyrator_core.yaml at its design current and yaml W/L ->
VGS, gm/ID, gm, gm/gds, fT, Cgg from devices/gmid.py; then eqs. 4-5 (analysis/zin_symbolic.py)
at the yaml C1, C2, the node DC levels, the supply current and a first-order SRF.
Inverse (--target): the W each signal FET needs at its L and current for target gm values.

Outputs: the table on stdout, build/gyrator_core/hand_predictions.json (--json) and
analysis/sizing_report.md (--report; "-" = do not write).

    .venv/bin/python -m analysis.sizing --target            # design targets gm2=6 gm3=3 gm4=7 gm5=11 mS
    .venv/bin/python -m analysis.sizing --target gm5=9       # override some (mS)

Design currents (spec/gyrator_core.yaml pins.*.bench_value and the brief):
  M1 = vbn1 mirror (675 uA), M2 = vb2 level current (500 uA), MP2 = vbp mirror (1020 uA),
  MPI = MP2 x W_MPI / W_MP2 (the port current), M4 = M7 = M8 = MPI, M3 = MP2 - M2 (KCL at v2),
  M5 = M6 = M9 = vbn6 mirror (550 uA).  The port divider RT/RBOT (~1 uA) is neglected.
Body effect: the tables hold VSB = 0 and 0.3 V (nfets) and 0 (pfets).  A FET whose source is off its
body (M2, M4 at v1; M9 at vd; M5 at v3; M8 at n8) takes the VSB = 0.3 V table, the nearest; the
real VSB (0.6-1.15 V; M5 at v3 the highest) is printed beside it.  M3 (pfet, body at vdd, source
at v2) has no VSB table: VSB = 0 is used and its |VGS| is too low by the body effect.
Table conditions: |VDS| = 0.9 V, W = 5 um per finger (MP2/MPI have 10 um fingers, M1 5.4 um), 27 C.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from devices import gmid  # noqa: E402
from pgflow import design, paths  # noqa: E402

CELL = "gyrator_core"
DESIGN_YAML = REPO / "design" / f"{CELL}.yaml"
SPEC_YAML = REPO / "spec" / f"{CELL}.yaml"
JSON_OUT = paths.BUILD / CELL / "hand_predictions.json"
REPORT_OUT = REPO / "analysis" / "sizing_report.md"

SIGNAL = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9")
BIAS = ("MP2", "MPI")
VSB_TABLE = 0.3              # the nearest VSB table for a lifted nfet source
VDD_HI, VDD_LO = 1.8, 1.62
F_HZ = 100e6                 # eqs. 4-5 are frequency independent; the keys say 100M for the datasheet
DESIGN_TARGETS_mS = {"gm2": 6.0, "gm3": 3.0, "gm4": 7.0, "gm5": 11.0}
# which devices carry each target gm (matched partners get the same gm at their own VSB)
TARGET_DEVICES = {"gm2": ("M2",), "gm3": ("M3",), "gm4": ("M4", "M7"), "gm5": ("M5", "M6", "M9")}

# sky130_fd_pr__cap_mim_m3_1 at tt (libs.ref .../sky130_fd_pr__cap_mim_m3_1.model.spice):
# C = camimc wc lc + cpmimc 2 (wc + lc), wc = W + m3_dw (+ tol_m3 = 0 at tt)
CAMIMC = 2.00e-15            # F/um2  (libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice)
CPMIMC = 0.19e-15            # F/um   (same file)
M3_DW = -0.025               # um     (libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice)
# res_xhigh_po_0p35 at tt, as design/gyrator_core.yaml states it: R ~ 7377 ohm/um * L - 250
R_PER_UM, R_END = 7377.0, 250.0
# The check of this sizing (tests/test_sizing.py): the table-predicted gm of a device within 15 %
# of the gm ngspice measures on that device alone at the same W/L/nf and drain current, relative
# to the measured figure.  The test holds the cases just inside and just past it on each side.
GM_CHECK_REL_TOL = 0.15


def mim_cap(w: float, l: float) -> float:
    wc, lc = w + M3_DW, l + M3_DW
    return CAMIMC * wc * lc + CPMIMC * 2 * (wc + lc)


def xhigh_res(L: float) -> float:
    return R_PER_UM * L - R_END


def load_design(path: Path = DESIGN_YAML) -> dict:
    """The yaml through pgflow.design, as the plain dicts this script computes with."""
    d = design.load(path)
    fets = {n: dict(model=f.model, d=f.d, g=f.g, s=f.s, b=f.b, W=f.w, L=f.l, nf=f.nf)
            for n, f in d.fets.items()}
    caps = {n: mim_cap(c.w, c.l) for n, c in d.caps.items()}
    res = {n: xhigh_res(r.l) for n, r in d.res.items()}
    return {"fets": fets, "caps": caps, "res": res}


def design_currents(design: dict, spec_path: Path = SPEC_YAML) -> tuple[dict, dict]:
    """(drain current per FET in A, notes) from the spec's bench values and the yaml mirror ratio."""
    pins = yaml.safe_load(spec_path.read_text())["pins"]
    f = design["fets"]
    bv = {p["bench_value"]["device"]: p["bench_value"] for p in pins.values() if "bench_value" in p
          and "device" in p["bench_value"]}
    i1, i6, i2, ip2 = (bv[k]["current"] for k in ("M1", "M6", "M2", "MP2"))
    ipi = ip2 * f["MPI"]["W"] / f["MP2"]["W"]
    cur = {"M1": i1, "M2": i2, "MP2": ip2, "MPI": ipi, "M3": ip2 - i2,
           "M4": ipi, "M7": ipi, "M8": ipi, "M5": i6, "M6": i6, "M9": i6}
    notes = {"v1_level_V": bv["M2"].get("v1"),
             "MPI": f"MP2 x W_MPI/W_MP2 = {ip2 * 1e6:.0f} uA x {f['MPI']['W']:g}/{f['MP2']['W']:g}",
             "M3": "MP2 - M2 (KCL at v2)"}
    return cur, notes


def device_type(model: str) -> str:
    return gmid.device_key(model)


def op(name: str, fet: dict, i_d: float, corner: str, vsb: float) -> dict:
    """Table quantities of one FET at drain current i_d (A)."""
    dev = device_type(fet["model"])
    p = gmid.at_current(dev, corner, fet["L"], i_d / fet["W"], vsb=vsb)
    gm = p["gm_id"] * i_d
    cgg = p["cgg_per_w"] * fet["W"]
    r = dict(name=name, dev=dev, W=fet["W"], L=fet["L"], nf=fet["nf"], id_A=i_d, vsb_table=vsb,
             vgs=p["vgs"], vth=p["vth"], gm_id=p["gm_id"], gm_S=gm, gm_gds=p["gm_gds"], gds_S=gm / p["gm_gds"],
             ft_GHz=p["ft_GHz"], cgg_F=cgg, vdsat_V=2.0 / p["gm_id"])
    if dev.startswith("nfet") and vsb > 0:
        # body transconductance, secant of ID over VSB 0 -> 0.3 V at the same VGS (an over-estimate
        # at the real VSB of 0.6-1.15 V, where gmb falls as 1/sqrt(2 phi + VSB))
        i0 = gmid.lookup(dev, corner, fet["L"], vgs=p["vgs"], vsb=0.0)["id_per_w"] * fet["W"]
        r["gmb_gm"] = (i0 - i_d) / VSB_TABLE / gm
    return r


def gm_mismatch(predicted_S: float, measured_S: float) -> str | None:
    """None when the predicted gm is within GM_CHECK_REL_TOL of the measured one, else why not."""
    if not (math.isfinite(predicted_S) and math.isfinite(measured_S) and measured_S > 0):
        return f"gm not comparable: predicted {predicted_S!r} S, measured {measured_S!r} S"
    off = (predicted_S - measured_S) / measured_S
    if abs(off) <= GM_CHECK_REL_TOL:
        return None
    return (f"predicted gm {predicted_S * 1e3:.4f} mS vs device alone {measured_S * 1e3:.4f} mS: "
            f"{off:+.2%} of the measured figure (limit {GM_CHECK_REL_TOL:.0%})")


def eq4(g2, g3, g4, g5, c1):
    return c1 * (g2 + g3 + 2 * g5) / (2 * g2 * g3 * g4)


def eq5(g2, g3, g4, g5, c1, c2, k=1.0):
    r0 = (g2 ** 2 + g2 * g3) / (2 * g2 * g3 * g4)
    return r0 + k * (c1 / c2) * g5 * (g3 - g2) / (2 * g2 * g3 * g4), r0


def analyse(corner: str = "tt", targets_mS: dict | None = None) -> dict:
    design = load_design()
    f = design["fets"]
    cur, cnotes = design_currents(design)
    lifted = {n for n in SIGNAL if f[n]["s"] != f[n]["b"] and f[n]["model"].startswith("nfet")}
    rows = {}
    for n in SIGNAL + BIAS:
        rows[n] = op(n, f[n], cur[n], corner, VSB_TABLE if n in lifted else 0.0)
    g = {k: rows[f"M{k}"]["gm_S"] for k in range(1, 10)}

    # ---- node DC levels (the brief's chain: V1 ~ VGS6, V2 = V1 + VGS4, vd = VGS7)
    vgs = {n: rows[n]["vgs"] for n in rows}
    alpha = design["res"]["RBOT"] / (design["res"]["RT"] + design["res"]["RBOT"])
    v1 = vgs["M6"]
    v2 = v1 + vgs["M4"]
    vd = vgs["M7"]
    vd_alt = v2 - vgs["M9"]
    n8 = 1.50 - vgs["M8"]          # vbc bench level (spec pins.vbc)
    vg3 = v2 - vgs["M3"]
    vin = vg3 / alpha
    nodes = {"V1": v1, "V1_spec_level": cnotes["v1_level_V"], "V2": v2, "vd_VGS7": vd, "vd_V2_minus_VGS9": vd_alt,
             "n8": n8, "g3": vg3, "in": vin, "alpha_RT_RBOT": alpha}
    per_vdd = {}
    for vdd in (VDD_HI, VDD_LO):
        v3 = vdd - vgs["M5"]
        vds = {"M1": v1, "M2": v2 - v1, "M3": v2, "M4": n8 - v1, "M5": vdd - v3, "M6": vd, "M7": v1,
               "M8": vin - n8, "M9": v3 - vd, "MP2": vdd - v2, "MPI": vdd - vin}
        per_vdd[f"{vdd:g}"] = {"V3": v3, "headroom_MP2_V": vdd - v2, "vds": vds,
                               "vsb_real": {"M2": v1, "M4": v1, "M9": vd, "M5": v3, "M8": n8, "M3": vdd - v2}}
    kcl_v1 = {"in_I2_plus_I4_uA": (cur["M2"] + cur["M4"]) * 1e6, "out_I1_plus_I7_uA": (cur["M1"] + cur["M7"]) * 1e6,
              # M1 (mirror), M2 (vb2 level) and M4 (port loop) are held; M7 (gate vd) is the free one
              "I7_kcl_uA": (cur["M2"] + cur["M4"] - cur["M1"]) * 1e6}

    # ---- eqs. 4-5
    c1, c2, cc3 = design["caps"]["C1"], design["caps"]["C2"], design["caps"]["CC3"]
    leq = eq4(g[2], g[3], g[4], g[5], c1)
    rloss, r0 = eq5(g[2], g[3], g[4], g[5], c1, c2, k=1.0)
    # ---- first-order SRF: the only gate at the port is M3's, through CC3
    cg3 = rows["M3"]["cgg_F"]
    c_port = cg3 * cc3 / (cg3 + cc3)
    srf = 1.0 / (2 * math.pi * math.sqrt(leq * c_port))
    idd = cur["MP2"] + cur["MPI"] + cur["M5"]

    out = {
        "corner": corner,
        "leq_100M_nH": leq * 1e9,
        "rloss_100M_ohm": rloss,
        "r0_ohm": r0,
        "idd_mA": idd * 1e3,
        "srf_GHz": srf / 1e9,
        "gm_mS": {n: rows[n]["gm_S"] * 1e3 for n in SIGNAL},
        "caps_fF": {"C1": c1 * 1e15, "C2": c2 * 1e15, "CC3": cc3 * 1e15, "Cgg3": cg3 * 1e15, "C_port": c_port * 1e15},
        "currents_uA": {n: cur[n] * 1e6 for n in SIGNAL + BIAS},
        "current_notes": cnotes,
        "nodes_V": nodes,
        "per_vdd": per_vdd,
        "kcl_v1": kcl_v1,
        "rows": rows,
        "k_term_ohm": rloss - r0,
    }
    if targets_mS is not None:
        out["targets"] = inverse(targets_mS, rows, f, cur, corner)
    return out


def inverse(targets_mS: dict, rows: dict, f: dict, cur: dict, corner: str) -> list[dict]:
    res = []
    for key, gm_mS in targets_mS.items():
        for n in TARGET_DEVICES[key]:
            fet, r = f[n], rows[n]
            gm = gm_mS * 1e-3
            gmid_t = gm / cur[n]
            item = dict(target=key, device=n, gm_mS=gm_mS, id_uA=cur[n] * 1e6, L=fet["L"], vsb_table=r["vsb_table"],
                        gm_id=gmid_t, W_now=fet["W"], gm_now_mS=r["gm_S"] * 1e3)
            try:
                p = gmid.size(gm, gmid_t, r["dev"], corner, fet["L"], vsb=r["vsb_table"])
                item.update(W_um=p["W_um"], vgs=p["vgs"], ft_GHz=p["ft_GHz"], cgg_fF=p["cgg_per_w"] * p["W_um"] * 1e15)
            except ValueError as e:
                item.update(W_um=None, error=str(e).split(" (")[0])
            res.append(item)
    return res


# ----------------------------------------------------------------------------- printing

HDR = ("dev", "model", "W/L um", "nf", "ID uA", "VSB tab", "VGS V", "Vth V", "gm/ID", "gm mS", "gm/gds",
       "fT GHz", "Cgg fF", "Vdsat~", "gmb/gm")


def _row_cells(r: dict) -> list[str]:
    return [r["name"], r["dev"], f"{r['W']:g}/{r['L']:g}", str(r["nf"]), f"{r['id_A'] * 1e6:.0f}",
            f"{r['vsb_table']:g}", f"{r['vgs']:.3f}", f"{r['vth']:.3f}", f"{r['gm_id']:.2f}",
            f"{r['gm_S'] * 1e3:.2f}", f"{r['gm_gds']:.1f}", f"{r['ft_GHz']:.2f}", f"{r['cgg_F'] * 1e15:.1f}",
            f"{r['vdsat_V']:.3f}", f"{r['gmb_gm']:.2f}" if "gmb_gm" in r else "-"]


def text_table(header, rows) -> str:
    w = [max(len(str(x)) for x in col) for col in zip(header, *rows)]
    lines = ["  ".join(str(c).rjust(n) for c, n in zip(header, w))]
    lines += ["  ".join(str(c).rjust(n) for c, n in zip(r, w)) for r in rows]
    return "\n".join(lines)


def md_table(header, rows) -> str:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def summary_lines(a: dict) -> list[str]:
    n, lo = a["nodes_V"], a["per_vdd"][f"{VDD_LO:g}"]
    hi = a["per_vdd"][f"{VDD_HI:g}"]
    c = a["caps_fF"]
    k = a["kcl_v1"]
    mp2 = a["rows"]["MP2"]
    return [
        f"C1 = {c['C1']:.1f} fF, C2 = {c['C2']:.1f} fF (cap_mim_m3_1 tt, area + perimeter)",
        f"eq. 4  Leq   = {a['leq_100M_nH']:.2f} nH",
        f"eq. 5  Rloss = {a['rloss_100M_ohm']:.1f} ohm (K = 1) = R0 {a['r0_ohm']:.1f} ohm "
        f"+ K term {a['k_term_ohm']:.1f} ohm",
        f"nodes: V1 ~ VGS6 = {n['V1']:.3f} V (spec vb2 level {n['V1_spec_level']} V), V2 = V1 + VGS4 = {n['V2']:.3f} V, "
        f"vd = VGS7 = {n['vd_VGS7']:.3f} V (V2 - VGS9 = {n['vd_V2_minus_VGS9']:.3f} V), "
        f"V3 = {hi['V3']:.3f} / {lo['V3']:.3f} V (1.8 / 1.62), n8 = {n['n8']:.3f} V, "
        f"g3 = {n['g3']:.3f} V, in = g3/alpha = {n['in']:.3f} V",
        f"MP2 headroom at 1.62 V: VDD - V2 = {lo['headroom_MP2_V']:.3f} V vs Vdsat~2/(gm/ID) = {mp2['vdsat_V']:.3f} V "
        f"(|VGS|-|Vth| = {mp2['vgs'] - mp2['vth']:.3f} V)",
        f"KCL at v1 with these currents: in I2 + I4 = {k['in_I2_plus_I4_uA']:.0f} uA, "
        f"out I1 + I7 = {k['out_I1_plus_I7_uA']:.0f} uA; with I1, I2, I4 held, M7 settles at "
        f"I7 = I2 + I4 - I1 = {k['I7_kcl_uA']:.0f} uA (gm7 < gm4: the M4 = M7 match of eqs. 4-5 does not hold)",
        f"IDD = MP2 + MPI + M5 = {a['idd_mA']:.3f} mA",
        f"SRF ~ 1/(2 pi sqrt(Leq Cport)), Cport = Cgg3 {c['Cgg3']:.1f} fF in series with CC3 {c['CC3']:.0f} fF "
        f"= {c['C_port']:.1f} fF: {a['srf_GHz']:.2f} GHz",
    ]


def target_rows(a):
    rows = []
    for t in a["targets"]:
        if t["W_um"] is None:
            rows.append([t["target"], t["device"], f"{t['gm_mS']:g}", f"{t['id_uA']:.0f}", f"{t['L']:g}",
                         f"{t['vsb_table']:g}", f"{t['gm_id']:.1f}", "unreachable", f"{t['W_now']:g}",
                         f"{t['gm_now_mS']:.2f}", "-", "-"])
        else:
            rows.append([t["target"], t["device"], f"{t['gm_mS']:g}", f"{t['id_uA']:.0f}", f"{t['L']:g}",
                         f"{t['vsb_table']:g}", f"{t['gm_id']:.1f}", f"{t['W_um']:.1f}", f"{t['W_now']:g}",
                         f"{t['gm_now_mS']:.2f}", f"{t['vgs']:.3f}", f"{t['ft_GHz']:.1f}"])
    return rows


THDR = ("target", "dev", "gm mS", "ID uA", "L", "VSB tab", "gm/ID need", "W need um", "W yaml", "gm now mS",
        "VGS", "fT GHz")


def report_md(a: dict) -> str:
    rows = [_row_cells(a["rows"][n]) for n in SIGNAL + BIAS]
    lo = a["per_vdd"][f"{VDD_LO:g}"]
    sat = [n for n, v in lo["vds"].items() if v < a["rows"][n]["vdsat_V"]]
    md = [f"# gyrator_core hand sizing ({a['corner']}, from devices/ gm/ID tables)", "",
          f"Written by `analysis/sizing.py{' --target' if 'targets' in a else ''}` (do not edit by hand). "
          "Currents: spec bench values; "
          f"MPI = {a['current_notes']['MPI']}; M3 = {a['current_notes']['M3']}. Table conditions |VDS| = 0.9 V, 27 C. "
          "VSB tab 0.3 = nearest table to the real VSB (0.6-1.15 V): VGS is low and gm slightly off for those rows; "
          "M3 (pfet, body at vdd) has no VSB table. gmb/gm: secant over VSB 0-0.3 V (upper estimate).", "",
          md_table(HDR, rows), "",
          "## Predictions (eqs. 4-5 with these gm; gmb not included)", ""]
    md += [f"- {x}" for x in summary_lines(a)]
    md += [f"- VDS below Vdsat~2/(gm/ID) at 1.62 V (hand estimate): {', '.join(sat) if sat else 'none'} "
           f"(VDS: " + ", ".join(f"{n} {v:.2f}" for n, v in lo["vds"].items()) + " V)"]
    if "targets" in a:
        md += ["", "## Inverse: W for the design's target gm at the same L and current", "",
               md_table(THDR, target_rows(a))]
    md += ["", "JSON for the datasheet: `build/gyrator_core/hand_predictions.json` "
           "(leq_100M_nH, rloss_100M_ohm, r0_ohm, idd_mA, srf_GHz, gm_mS)."]
    return "\n".join(md) + "\n"


def to_json(a: dict) -> dict:
    keep = ("corner", "leq_100M_nH", "rloss_100M_ohm", "r0_ohm", "idd_mA", "srf_GHz", "gm_mS", "caps_fF",
            "currents_uA", "nodes_V", "per_vdd", "kcl_v1", "k_term_ohm")
    j = {k: a[k] for k in keep}
    j["source"] = "analysis/sizing.py (devices/ gm/ID tables; eqs. 4-5 with K = 1)"
    j["devices"] = {n: {k: v for k, v in r.items() if k not in ("name",)} for n, r in a["rows"].items()}
    if "targets" in a:
        j["targets"] = a["targets"]
    return j


def parse_targets(vals: list[str] | None) -> dict | None:
    if vals is None:
        return None
    t = dict(DESIGN_TARGETS_mS)
    for v in vals:
        k, _, x = v.partition("=")
        if k not in t or not x:
            raise SystemExit(f"--target: expected gm2=|gm3=|gm4=|gm5=<mS>, got {v!r}")
        t[k] = float(x)
    return t


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--target", nargs="*", metavar="gmK=mS",
                    help="also size for target gm (default: the design's gm2=6 gm3=3 gm4=7 gm5=11 mS)")
    ap.add_argument("--json", type=Path, default=JSON_OUT, help=f"prediction JSON (default {JSON_OUT})")
    ap.add_argument("--report", default=str(REPORT_OUT), help="markdown report path, '-' = none")
    a_ = ap.parse_args(argv)
    a = analyse(a_.corner, parse_targets(a_.target))
    print(f"gyrator_core devices at their design currents ({a['corner']}, gm/ID tables):")
    print(text_table(HDR, [_row_cells(a["rows"][n]) for n in SIGNAL + BIAS]))
    print()
    for line in summary_lines(a):
        print(line)
    if "targets" in a:
        print("\ninverse: W for the target gm at the same L and current")
        print(text_table(THDR, target_rows(a)))
    a_.json.parent.mkdir(parents=True, exist_ok=True)
    a_.json.write_text(json.dumps(to_json(a), indent=1, sort_keys=False) + "\n")
    print(f"\nwrote {a_.json}")
    if a_.report != "-":
        rp = Path(a_.report)
        rp.write_text(report_md(a))
        print(f"wrote {rp} ({rp.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
