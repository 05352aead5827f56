"""The parasitics of gyrator_core_active as a MODEL of the device sizes and the drawing style, fitted on
the layout's extraction, so that a re-sized schematic carries the parasitics its layout will have.

    model(design, style, landed, landed_design, layout_json) -> (devlines, Parasitics, junctions)
    python -m pgflow.parasitics [--style strapped] [--landed build/gyrator_core_active]
        [--out build/gyrator_core/gyrator_core.sch_par.spice] [--json .../parasitics.json] [--md .../parasitics.md]

The flow step (main, `make schpar`): the view "sch_par" = the model of the COMMITTED design
(design/gyrator_core.yaml) in the target style (TARGET_STYLE, the next layout's), fitted on the
extraction of the landed layout (build/gyrator_core_active: C-only and R+C, pgflow/schpar.py
from_extraction) whose design is the committed one too; beside it parasitics.json and a short table
parasitics.md: per sensitive terminal (the common-gate sources, every gate on a resistive net, the
coupling capacitors' plates, the port) the star resistance landed against the style, and per signal
net its capacitance.  The extraction-based view of the layout as drawn is pgflow/schpar.py's
(sch_par_x, checked against the R+C view by sim/gyrator_core/view_check.py); this one is the design
view the sizing runs on (issue 12).

What it predicts, and from what:

1. The devices as the layout's fingers (device_lines): every FET of nf fingers is drawn as the layout
   generator splits it (layout/gyrator_core_active.py parts: equal parallel parts of at most MAX_NF
   fingers, MOS capacitors MAX_NF_CAP), each part one row of fingers, and becomes nf instances of
   W/nf (grouped where identical, pgflow/schpar.py group_fingers), each with the drain and source
   diffusion the primitive (layout/primitives.py _mos) draws: a column between two gates (2 licon_gate +
   licon wide) is shared, each finger takes half of it (area wf * sd_w / 2, perimeter wf + sd_w), an
   outer column is the finger's own (area wf * end, perimeter 2 (wf + end)); source columns are the
   even ones of each part.  Measured on the landed layout's extraction: identical to Magic's
   ad/as/pd/ps for every finger of every signal FET (tests/test_parasitics.py); without the parts
   (one row of 96 / 26 fingers) M7 and MPI had 6 / 2 outer columns too few.

2. The resistance of each net among its terminal groups (pgflow/schpar.py NetR).  The landed layout's
   extraction gives, per net, the effective resistance omega_AB between every two groups.  A group's
   part of it is split into the DEVICE-LOCAL resistance (its contacts, its diffusion, its straps: a
   closed form of the finger geometry and the Magic technology file's sheet and contact resistances,
   device_r below) and the ROUTE (the rest: the wires between the devices' landings, which the
   floorplan sets).  The model keeps the landed route and replaces the device-local parts:
       omega'_AB = omega_AB - local_A(landed) - local_B(landed) + local_A(style, new size) + local_B(...)
   (the route part floored at ROUTE_FLOOR_OHM), then Kron-reduces omega' to a network (schpar.kron).
   With the landed style and the landed sizes it returns the extraction's networks exactly.

3. The capacitance between nets: the landed extraction's, per net pair (the routes do not move with a
   FET's width; a FET's own capacitance is in its model), except the MiMs' plates: a MiM resized (or
   moved to other nets) has its plate terms re-made at its new size (MIM_PLATE, rescale_mims; the
   kit's MiM model carries none of them).

4. The p-well junctions (diode_pw2dn, pgflow/postlayout.py): each isolated device's hole scaled with
   its diffusion footprint (area with footprint, perimeter with its square root).

Styles (device_r):
  landed    as layout/primitives.py draws today: licons along every S/D column, li and mcons over them,
            a met1 column; sources joined by one met1 bar below the diffusion (0.29 um high), drains by a
            met2 bar at mid-height with ONE via1 per drain column; gates contacted at one end (the poly
            bar above the diffusion)
  strapped  issue 14's: every S/D column the same, but both sources and drains on met2 straps over the
            device with via1 along every column (VIAS_PER_COLUMN), the straps WIDE_STRAP_UM wide and
            landed at both ends; gates contacted at both ends (a poly bar above and below)
The contact and sheet resistances are Magic's (sky130A.tech, extract style ngspice: ndc 185, pdc 585,
pc 152, mcon 9.3, via 4.5 ohm per cut; ndiff 120, pdiff 197, poly 48.2, li 12.8, met1 / met2 0.125 ohm
per square), the geometry the primitive's rules (layout/primitives.py RULES).
"""
from __future__ import annotations

import argparse
import copy
import json
import math
import sys
from pathlib import Path

from . import paths
from . import postlayout as PL
from . import schpar as S
from .design import Design, Fet

# ---- Magic's extraction values (sky130A.tech, "extract" section, style ngspice), ohm
R_CONTACT = {"n": 185.0, "p": 585.0}      # ndc / pdc, per cut
R_POLY_CONTACT = 152.0                   # pc
R_MCON = 9.3
R_VIA = 4.5
RSH_DIFF = {"n": 120.0, "p": 197.0}      # ohm / square
RSH_POLY = 48.2
RSH_M1 = 0.125
RSH_M2 = 0.125
# ---- the drawing styles
STYLES = ("landed", "strapped")
VIAS_PER_COLUMN = 2          # strapped: via1 per S/D column (a 5 um column holds many more)
WIDE_STRAP_UM = 1.0          # strapped: met2 strap width over the device
S_BAR_UM = 0.29              # landed: the met1 source bar's height (2 m1_mcon_enc1 + mcon)
D_BAR_UM = 0.26              # landed: the met2 drain strap's height (via + 2 m2_via_enc)
G_BAR_UM = 0.26              # the met1 gate strap's height
#: the smallest route part a pair keeps when the device-local parts are swapped (ohm): the landed
#: split is a model too, and two devices' landings are never closer than one via
ROUTE_FLOOR_OHM = 0.05
#: the route part (what is not device-local) of each pair, scaled: the landed routes, or issue 14's
#: target for the re-drawn layout (wide straps, several landings per terminal, devices that share a
#: net placed side by side): half the landed route resistance.  It is a budget the next layout must
#: meet, checked against its own extraction there (pgflow/schpar.py gives the figures per terminal)
ROUTE_SCALE = {"landed": 1.0, "strapped": 0.5}
#: the fit of the device-local share per net: alpha in steps of 1 / ALPHA_STEPS
ALPHA_STEPS = 20
#: the style the flow's sch_par view is drawn in: the next layout's (main)
TARGET_STYLE = "strapped"
#: the port of the core (a pin of the design): a sensitive terminal of the report
PORT = "in"
#: the nets the report counts as the rails (capacitance to them is capacitance to AC ground)
RAILS = ("vss", "vdd")


#: the plate parasitics of a cap_mim_m3_1 as Magic extracts them (C-only, sky130A.tech's nominal values) for
#: layout/primitives.py's mim_cap, fitted on its extraction alone at capm 10, 22.21 and 49.85 um square
#: (analysis/parasitics/mim_plate.py, 2026-12-18; residuals < 0.04 fF): (aF per um2, aF per um) of
#:   bottom_vss  the met3 bottom plate (capm + the primitive's m3_capm_enc on every side) to the substrate
#:   top_vss     the met4 top plate and its tab to the substrate (perimeter only)
#:   top_bottom  met4 over met3 beside the MiM device (the spec's find magic_mim_overlap), per capm area and
#:               perimeter
#: The kit's MiM model carries none of them: a MiM resized by a design keeps the landed routes' capacitance
#: and gets these at its new size (rescale_mims).
MIM_PLATE = {"bottom_vss": (12.18, 74.76), "top_vss": (0.0, 39.29), "top_bottom": (84.02, 29.78)}
#: a landed net pair may hold less than the plate model takes out of it by this much (rounding); more: an error
MIM_SLACK_F = 0.5e-15


class ModelError(ValueError):
    """The design, the style or the landed parasitics do not give a model."""


def mim_plate_caps(w: float, l: float) -> dict:
    """{"bottom_vss", "top_vss", "top_bottom": F} of one MiM of capm w x l um (MIM_PLATE)."""
    enc = _rules()["m3_capm_enc"]          # the bottom plate's enclosure of capm, as the primitive draws it
    bw, bl = w + 2 * enc, l + 2 * enc
    geo = {"bottom_vss": (bw * bl, 2 * (bw + bl)), "top_vss": (bw * bl, 2 * (bw + bl)),
           "top_bottom": (w * l, 2 * (w + l))}
    return {k: (MIM_PLATE[k][0] * a + MIM_PLATE[k][1] * p) * 1e-18 for k, (a, p) in geo.items()}


def _mim_pairs(c, substrate: str) -> dict:
    return {"bottom_vss": tuple(sorted((c.bottom, substrate))), "top_vss": tuple(sorted((c.top, substrate))),
            "top_bottom": tuple(sorted((c.top, c.bottom)))}


def rescale_mims(caps: dict, design: Design, landed_design: Design, substrate: str = "vss") -> dict:
    """The landed net-pair capacitance `caps` ({(a, b) sorted: F}) turned into `design`'s: every MiM of the
    cell whose size or nets differ from the landed design's MiM of the same name has its plate terms
    (mim_plate_caps) taken out at its landed size and nets and put in at its new ones; a MiM only in the
    landed design is taken out, one only in `design` put in.  A pair that would go below zero by more than
    MIM_SLACK_F (the landed extraction holds less than the plate) is a ModelError.  Returns a new dict."""
    out = dict(caps)
    old, new = landed_design.caps, design.caps
    for name in sorted(set(old) | set(new)):
        a, b = old.get(name), new.get(name)
        if a is not None and b is not None and (a.w, a.l, a.top, a.bottom) == (b.w, b.l, b.top, b.bottom):
            continue
        for cap, sign in ((a, -1.0), (b, +1.0)):
            if cap is None:
                continue
            plate = mim_plate_caps(cap.w, cap.l)
            for term, pair in _mim_pairs(cap, substrate).items():
                out[pair] = out.get(pair, 0.0) + sign * plate[term]
    for pair, v in out.items():
        if v < -MIM_SLACK_F:
            raise ModelError(f"net pair {pair}: the landed extraction holds {caps.get(pair, 0.0) * 1e15:.2f} fF, "
                             f"less than the MiM plate terms the model takes out of it")
    return {k: max(v, 0.0) for k, v in out.items() if v > 0.0 or k in caps}


def _rules() -> dict:
    sys.path.insert(0, str(paths.REPO))
    from layout import primitives as P   # noqa: WPS433 (the drawing rules live with the primitives)
    return {k: v / 1000.0 for k, v in P.RULES.items() if isinstance(v, (int, float))}


def geometry(f: Fet) -> dict:
    """The primitive's finger geometry of FET f (um): wf, sd_w (shared column), end (outer column),
    contacts per column, column counts, the device's length along its fingers."""
    r = _rules()
    wf = f.w / f.nf
    lc, lg = r["licon"], r["licon_gate"]
    sd_w = 2 * lg + lc
    end = max(r["diff_ext"], lg + lc + r["diff_licon_enc"])
    end = math.ceil(end / 0.005 - 1e-9) * 0.005
    e = r["diff_licon_enc"]
    n_c = max(1, int(math.floor((wf - 2 * e - lc) / (lc + r["licon_space"]) + 1e-9)) + 1)
    n_m = max(1, int(math.floor((wf - r["mcon"]) / (r["mcon"] + r["mcon_space"]) + 1e-9)) + 1)
    length = 2 * end + f.nf * f.l + (f.nf - 1) * sd_w
    return dict(wf=wf, sd_w=sd_w, end=end, lg=lg, lc=lc, n_c=n_c, n_m=n_m, length=length,
                s_cols=f.nf // 2 + 1, d_cols=(f.nf + 1) // 2)


def parts(f: Fet) -> list[Fet]:
    """FET f as the layout generator draws it: its parts (layout/gyrator_core_active.py parts), each a
    FET of the same finger width with its share of the fingers."""
    sys.path.insert(0, str(paths.REPO))
    from layout.gyrator_core_active import parts as split   # noqa: WPS433 (the generator's rule)
    wf = f.w / f.nf
    out = []
    for k in split(f):
        p = copy.copy(f)
        p.w, p.nf = wf * k, k
        out.append(p)
    return out


def finger_lines(name: str, f: Fet) -> list[S.DevLine]:
    """The nf finger instances of FET f with the primitive's diffusions, part by part (module
    docstring, 1)."""
    ps = parts(f)
    if len(ps) > 1:
        return [ln for p in ps for ln in finger_lines(name, p)]
    g = geometry(f)
    wf, sd_w, end = g["wf"], g["sd_w"], g["end"]
    model = "sky130_fd_pr__" + f.model
    out = []
    for i in range(f.nf):
        cols = (i, i + 1)
        sides = {}
        for c in cols:
            outer = c in (0, f.nf)
            a = wf * end if outer else wf * sd_w / 2
            p = 2 * (wf + end) if outer else wf + sd_w
            sides["s" if c % 2 == 0 else "d"] = (a, p)
        (ad, pd), (as_, ps) = sides["d"], sides["s"]
        tail = (f"{model} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={wf:.6g} l={f.l:.6g}")
        out.append(S.DevLine(name, ("d", "g", "s", "b"), (f.d.lower(), f.g.lower(), f.s.lower(), f.b.lower()), tail))
    return out


def device_lines(design: Design) -> list[S.DevLine]:
    """Every element of the active cell as the layout draws it: FETs as fingers, MiMs and resistors
    as the schematic writes them (one instance each)."""
    out = []
    for n, f in design.fets.items():
        out += finger_lines(n, f)
    for n, c in design.caps.items():
        out.append(S.DevLine(n, ("top", "bottom"), (c.top.lower(), c.bottom.lower()),
                             f"sky130_fd_pr__cap_mim_m3_1 l={c.l:.6g} w={c.w:.6g}"))
    for n, r in design.res.items():
        out.append(S.DevLine(n, ("a", "b", "body"), (r.a.lower(), r.b.lower(), "vss"),
                             f"sky130_fd_pr__{r.model} l={r.l:.6g}"))
    return S.group_fingers(out)


def device_r(f: Fet, role: str, style: str) -> float:
    """The device-local series resistance of terminal `role` (d, s, g) of FET f in `style` (ohm):
    from the finger terminals to the device's own strap landing (module docstring); a FET drawn in
    several parts (parts) is its parts in parallel, each with its own landing."""
    if style not in STYLES:
        raise ModelError(f"style {style!r}: one of {STYLES}")
    ps = parts(f)
    if len(ps) > 1:
        return 1.0 / sum(1.0 / device_r(p, role, style) for p in ps) if role != "b" else 0.0
    g = geometry(f)
    k = f.model[0]          # 'n' / 'p'
    wf, n = g["wf"], f.nf
    if role in ("d", "s"):
        cols = g["s_cols"] if role == "s" else g["d_cols"]
        col = R_CONTACT[k] / g["n_c"] + R_MCON / g["n_m"]
        spread = RSH_DIFF[k] * (g["lg"] + g["lc"] / 2) / wf / n
        if style == "landed":
            if role == "s":
                strap = RSH_M1 * g["length"] / S_BAR_UM / 3          # one bar, current spread, landed at an end
            else:
                strap = R_VIA / cols + RSH_M2 * g["length"] / D_BAR_UM / 3
        else:
            strap = R_VIA / (VIAS_PER_COLUMN * cols) + RSH_M2 * g["length"] / WIDE_STRAP_UM / 12
        return col / cols + spread + strap
    if role == "g":
        ends = 3.0 if style == "landed" else 12.0                   # one / both ends contacted
        finger = RSH_POLY * (wf / f.l) / ends
        n_pc = max(1, int(g["length"] / 0.34))
        return finger / n + R_POLY_CONTACT / n_pc + RSH_M1 * g["length"] / G_BAR_UM / 3
    if role == "b":
        return 0.0
    raise ModelError(f"role {role!r}")


def _local(design: Design, group: str, style: str) -> float:
    if group in ("pin", S.CENTRE):
        return 0.0
    dev, role = group.rsplit(".", 1)
    f = design.fets.get(dev)
    if f is None or f.moscap or role == "b":
        return 0.0            # MiMs, resistors, bodies, MOS caps: their landed resistance is all route
    return device_r(f, role, style)


def _core(nr: S.NetR, loc: dict, alpha: float) -> dict | None:
    """omega without alpha x the groups' landed device-local parts, if that is still a network."""
    pair = {}
    for key, om in nr.omega.items():
        a, b = key.split("|")
        v = om - alpha * (loc[a] + loc[b])
        if v <= 0:
            return None
        pair[(a, b)] = v
    try:
        S.kron(list(nr.groups), pair)
    except S.SchParError:
        return None
    return pair


def fit_alpha(nr: S.NetR, loc: dict, steps: int = ALPHA_STEPS) -> tuple[float, dict]:
    """The largest alpha in 1, 1 - 1/steps, ..., 0 for which the landed network less alpha x its
    device-local parts is still a network (the fit of the device-local formula on the extraction)."""
    for k in range(steps + 1):
        alpha = 1.0 - k / steps
        pair = _core(nr, loc, alpha)
        if pair is not None:
            return alpha, pair
    raise ModelError("internal: alpha 0 must give the landed network back")


def model_nets(design: Design, style: str, landed: S.Parasitics, landed_design: Design) -> tuple[dict, dict]:
    """({net: NetR} of `design` in `style`, {net: alpha}) (module docstring, 2).  Fails closed on a device
    of the design that the landed layout does not have (its parasitics have no fit) and on a landed
    terminal that is not the design's."""
    if style not in STYLES:
        raise ModelError(f"style {style!r}: one of {STYLES}")
    missing = [n for n in design.names() if n not in landed_design.names()]
    if missing:
        raise ModelError(f"devices {missing} of the design are not in the landed layout: no fit of their parasitics")
    out, alphas = {}, {}
    for net, nr in landed.nets.items():
        for g in nr.groups:
            if g in ("pin", S.CENTRE):
                continue
            dev, role = g.rsplit(".", 1)
            if dev not in design.names():
                raise ModelError(f"net {net}: the landed group {g} is no device of the design")
            if role != "b" and S.design_role_net(design, dev, role) != net:
                raise ModelError(f"net {net}: {g} is on another net in the design")
        loc0 = {g: _local(landed_design, g, "landed") for g in nr.groups}
        alpha, core = fit_alpha(nr, loc0)
        alphas[net] = alpha
        loc1 = {g: alpha * _local(design, g, style) for g in nr.groups}
        k = ROUTE_SCALE[style]
        pair = {(a, b): k * v + loc1[a] + loc1[b] for (a, b), v in core.items()}
        out[net] = S.net_network(list(nr.groups), pair, net)
    return out, alphas


def model_junctions(design: Design, landed_design: Design, layout_json: Path, nets: dict) -> list[dict]:
    """The landed wells' junctions, each hole scaled with its member's diffusion footprint."""
    data = json.loads(Path(layout_json).read_text())
    if not data.get("wells"):
        raise ModelError(f"{layout_json}: no isolated p-wells listed (key 'wells')")
    out = []
    for w in data["wells"]:
        m = w["member"]
        if m not in design.fets or m not in landed_design.fets:
            raise ModelError(f"well member {m} is not a FET of both designs")
        g1, g0 = geometry(design.fets[m]), geometry(landed_design.fets[m])
        k = (g1["length"] * g1["wf"]) / (g0["length"] * g0["wf"])
        net = str(w["net"]).lower()
        anode = S._node(net, m, "b") if net in nets and f"{m}.b" in nets[net].groups else net
        out.append(dict(model=PL.PW2DN, anode=anode, cathode="vdd", area_um2=float(w["area_um2"]) * k,
                        perim_um=float(w["perim_um"]) * math.sqrt(k)))
    return out


def model(design: Design, style: str, landed: S.Parasitics, landed_design: Design, layout_json: Path):
    """(device lines, Parasitics, junctions) of `design` drawn in `style` (module docstring)."""
    nets, alphas = model_nets(design, style, landed, landed_design)
    par = S.Parasitics(nets=nets, caps=rescale_mims(copy.deepcopy(landed.caps), design, landed_design),
                       source=dict(model="pgflow/parasitics.py", style=style, rc=landed.source.get("rc"),
                                   c=landed.source.get("c"), alpha=alphas))
    return device_lines(design), par, model_junctions(design, landed_design, layout_json, par.nets)


def write(design: Design, style: str, landed: S.Parasitics, landed_design: Design, layout_json: Path,
          out: Path) -> Path:
    lines, par, juncs = model(design, style, landed, landed_design, layout_json)
    text = S.annotate(lines, par, design, design.pins)
    act = Path(out).with_name(Path(out).stem + "_active.spice")
    act.parent.mkdir(parents=True, exist_ok=True)
    act.write_text(f"* {S.ACTIVE_CELL}: sch_par by the parasitics model, style {style} (pgflow/parasitics.py)\n" + text)
    try:
        return PL.wrap(act, S.ACTIVE_CELL, Path(out), junctions=juncs)
    except PL.WrapError as e:
        raise ModelError(f"wrap: {e}") from e


# ------------------------------------------------------------------------------ the flow step
def sensitive_terminals(design: Design, resistive: set, port: str = PORT) -> tuple[list[tuple], list[str]]:
    """([(group, net, what)], [gates left out]) of the report, in this order: the common-gate
    sources (a FET, no MOS capacitor, whose gate sits on a net without extracted resistance -- a
    supply or bias line, AC ground -- and whose source is on a resistive net: M2 and M5 of the core),
    every gate on a resistive net, the plates of every MiM of the cell (the coupling capacitors), the
    port's landing.  The gates on the supply / bias lines have no resistance in either view (layout.json
    rc_ignore): listed apart as "gate (net)"."""
    if port not in design.pins:
        raise ModelError(f"the port {port!r} is not a pin of {design.cell}")
    fets = [(n, f) for n, f in design.fets.items() if not f.moscap]
    out = []
    for n, f in fets:
        if f.g.lower() not in resistive and f.s.lower() in resistive:
            out.append((f"{n}.s", f.s.lower(), "common-gate source"))
    left = []
    for n, f in fets:
        if f.g.lower() in resistive:
            out.append((f"{n}.g", f.g.lower(), "gate"))
        else:
            left.append(f"{n}.g ({f.g.lower()})")
    for n, c in design.caps.items():
        for role in ("top", "bottom"):
            net = getattr(c, role).lower()
            if net in resistive:
                out.append((f"{n}.{role}", net, "coupling capacitor plate"))
    out.append(("pin", port.lower(), "port landing"))
    return out, left


def _star(par: S.Parasitics) -> dict:
    """{(group, net): star ohm} of every group of every resistive net (Parasitics.term_r, per net)."""
    out = {}
    for (dev, role), v in par.term_r().items():
        if dev == "pin":
            out[("pin", role)] = v
        else:
            out[(f"{dev}.{role}", None)] = v
    return out


def report(design: Design, style: str, landed: S.Parasitics, par: S.Parasitics) -> dict:
    """The figures of parasitics.json / .md: the sensitive terminals' star resistance (the non-negative
    least-squares star of each net's effective resistances, exact for three groups: schpar.star_fit)
    landed against `style`, and per signal net its capacitance (the model keeps the landed one)."""
    resistive = set(par.nets)
    if resistive != set(landed.nets):
        raise ModelError(f"the model's resistive nets {sorted(resistive)} are not the extraction's "
                         f"{sorted(landed.nets)}")
    terms, left = sensitive_terminals(design, resistive)
    r0, r1 = _star(landed), _star(par)
    rows = []
    for g, net, what in terms:
        key = ("pin", net) if g == "pin" else (g, None)
        if key not in r0 or key not in r1:
            raise ModelError(f"terminal {g} of net {net}: no star resistance in "
                             f"{'the extraction' if key not in r0 else 'the model'}")
        rows.append(dict(terminal=f"pin {net}" if g == "pin" else g, net=net, what=what,
                         landed_ohm=r0[key], style_ohm=r1[key]))
    signal = [n.lower() for n in design.nets() if n.lower() not in RAILS
              and (n.lower() in resistive or n.lower() not in set(landed.source.get("ignore") or ()))]
    nets = {}
    for n in signal:
        to = {(b if a == n else a): c for (a, b), c in par.caps.items() if n in (a, b)}
        if not to:
            raise ModelError(f"net {n}: no capacitance in the C-only extraction")
        nets[n] = dict(c_total_F=sum(to.values()), c_rails_F=sum(v for k, v in to.items() if k in RAILS),
                       c_to_F=dict(sorted(to.items(), key=lambda kv: -kv[1])))
    return dict(style=style, terminals=rows, gates_on_ac_ground=left, nets=nets,
                alpha=par.source.get("alpha"), route_scale=ROUTE_SCALE[style])


def markdown(rep: dict, view: Path, landed_dir: Path) -> str:
    st = rep["style"]
    out = [f"# sch_par: the parasitics model of the committed design, style `{st}`", "",
           f"View: `{view}`; fitted on the extraction in `{landed_dir}` (pgflow/parasitics.py; route "
           f"resistance x {rep['route_scale']:g} in this style).", "",
           "## Star resistance per sensitive terminal (ohm)", "",
           f"| terminal | net | what | landed | {st} | {st} / landed |", "|---|---|---|---|---|---|"]
    for r in rep["terminals"]:
        out.append(f"| {r['terminal']} | {r['net']} | {r['what']} | {r['landed_ohm']:.2f} | {r['style_ohm']:.2f} | "
                   f"{r['style_ohm'] / r['landed_ohm']:.2f} |" if r["landed_ohm"] > 0 else
                   f"| {r['terminal']} | {r['net']} | {r['what']} | {r['landed_ohm']:.2f} | {r['style_ohm']:.2f} | - |")
    out += ["", "Gates on a supply or bias line (no resistance extracted, layout.json `rc_ignore`): "
            + ", ".join(rep["gates_on_ac_ground"]), "",
            "## Capacitance per signal net (fF; the model keeps the landed extraction's)", "",
            "| net | total | to vss / vdd | largest to another net |", "|---|---|---|---|"]
    for n, c in rep["nets"].items():
        other = [(k, v) for k, v in c["c_to_F"].items() if k not in RAILS]
        big = f"{other[0][0]} {other[0][1] * 1e15:.1f}" if other else "-"
        out.append(f"| {n} | {c['c_total_F'] * 1e15:.1f} | {c['c_rails_F'] * 1e15:.1f} | {big} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    core = paths.cell_build(PL.WRAPPER_CELL)
    ap = argparse.ArgumentParser(prog="python -m pgflow.parasitics", description=__doc__.splitlines()[0])
    ap.add_argument("--style", default=TARGET_STYLE, choices=STYLES)
    ap.add_argument("--landed", default=str(paths.cell_build(S.ACTIVE_CELL)),
                    help="the landed layout's build folder (layout.json and both extractions)")
    ap.add_argument("--out", default=str(core / f"{PL.WRAPPER_CELL}.sch_par.spice"))
    ap.add_argument("--json", default=str(core / "parasitics.json"))
    ap.add_argument("--md", default=str(core / "parasitics.md"))
    a = ap.parse_args(argv)
    b = Path(a.landed)
    try:
        design = PL.core_design().active()
        landed = S.from_extraction(b, design=design)
        lines, par, juncs = model(design, a.style, landed, design, b / "layout.json")
        rep = report(design, a.style, landed, par)
        out = write(design, a.style, landed, design, b / "layout.json", Path(a.out))
    except (ModelError, S.SchParError, PL.WrapError, OSError, KeyError, TypeError, ValueError,
            json.JSONDecodeError) as e:
        print(f"parasitics: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    data = dict(view=str(out), landed=str(b), design=str(PL.DESIGN_YAML), **rep,
                model=par.to_json(), landed_parasitics=landed.to_json())
    Path(a.json).parent.mkdir(parents=True, exist_ok=True)
    Path(a.json).write_text(json.dumps(data, indent=1) + "\n")
    md = markdown(rep, out, b)
    Path(a.md).write_text(md)
    print(md)
    print(f"parasitics: {out} (style {a.style}, {len(par.nets)} resistive nets); {a.json}; {a.md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
