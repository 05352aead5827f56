"""The one reader of design/<cell>.yaml (devices, nets, sizes) for the schematic and layout generators.

Schema (every section optional except cell/pins; names are unique across sections):

    cell:       the subckt name
    pins:       [pin, ...]                     the .subckt port order
    parameters: {name: default}                subckt parameters (`.subckt CELL pins c1=2e-12 c2=8e-13`),
                                               e.g. the continuous C1/C2 values the benches sweep
    devices:    name: [model, drain, gate, source, body, W_total, L, nf]
                model one of FET_MODELS; W_total and L in um.  A MOS capacitor is a FET with
                drain = source = body (the gate is the other plate).
    capacitors: sky130_fd_pr__cap_mim_m3_1, top = capm/met4 = pin c0, bottom = met3 = pin c1
                name: {top: NET, bottom: NET, value: F}       a fixed value in farads, or
                name: {top: NET, bottom: NET, value: PARAM}   a name from `parameters`: the value
                                                              is that subckt parameter (W, L follow it)
                      -> a SQUARE MiM, W = L = mim_side(value), see below
                name: [top, bottom, W, L]                     (old form: W, L in um given directly)
    resistors:  kit poly resistors of fixed width, body = vss
                name: {a: NET, b: NET, ohm: R}                sky130_fd_pr__res_xhigh_po_0p35 (W 0.35 um),
                                                              L = xhpo_length(R), see below
                name: {a: NET, b: NET, ohm: R, model: M}      M one of RES_MODELS (res_xhigh_po_0p35 ..
                                                              _5p73, res_high_po_0p35 .. _5p73; W from
                                                              the name), L = res_length(M, R)
                name: [a, b, L]                               (old form: res_xhigh_po_0p35, L in um)
    bank_caps:  [name, ...]                    capacitors that are NOT part of the layout cell: the
                                               tuning banks, attached from outside.  `Design.active()`
                                               is the cell without them: name <cell>_active (ACTIVE_SUFFIX),
                                               pins = `pins` followed by the banks' nets that are not
                                               pins yet (first seen over the listed caps, top then
                                               bottom), parameters = those the remaining caps still
                                               use.  Absent or empty: no such cell (`active()` raises).

Sizing from the value (kit sky130A, combined models, tt, 27 C):
  * cap_mim_m3_1 (models_capacitors.spice): C = sw_cap_mim_ca (W + dw)(L + dw), dw = sw_cap_mim_dw
    in um; nominal ca = 2e-15 F/um2, dw = 0.15 um (parameters_cap_nom.spice; ll/hh move them):
    W = L = sqrt(C / ca) - dw, rounded to MIM_GRID (0.01 um).  `mim_side_expr(param)` is the same
    as a SPICE expression of a subckt parameter (unrounded: C equals the parameter exactly at tt).
  * res_xhigh_po_0p35 (models_resistors.spice, sky130_fd_pr__res_xhigh_po, w = 0.35):
    R = 2 rhead + rbody, rhead = 188.2 / (weff' + 1.41), rbody = rs (L - 0.0592) / weff',
    weff' = 0.35 - 0.056 - 0.0672 (0.69 - 0.35), rs = 2000 ohm/sq (sw_..._xhigh_po_rs, tt), zero bias.
    ngspice 45 does not apply the body resistor's tc1/tc2 (a behavioural r = {...} expression; only
    the heads' apply): measured R at 25 / 27 / 50 C within 0.002 %, so no temperature term.  The voltage
    and substrate coefficients are left out (< 0.1 % at the core's voltages).  L = the root,
    rounded to RES_GRID (0.01 um).  The other xhigh_po widths: the same equations at their W.
  * res_high_po_<w> (models_resistors.spice, sky130_fd_pr__res_high_po; the kit's fixed-width
    subckts in rescap/sky130_fd_pr__model__res.model.spice): ONE head and the body, both R-model
    elements (rsh x l / w):  R = rhead + rbody,
        weff = w - 0.001 + 2 sw_polycd - 0.0672 max(0.69 - w, 0)     (sw_polycd = 0 at tt)
        rhead = 345.8312 / (weff + 0.1558)                            (rhead_ps, l = 1; no tc)
        rbody = rs (L + 0.247) / weff x (1 + tc1 dT + tc2 dT^2)       rs = 325 ohm/sq
    with tc1 = 0.514e-3, tc2 = 0.122e-5 (tc1/tc2sky130_fd_pr__res_generic_pobody), tnom = 30 C,
    dT = 27 - 30 (ngspice applies these model tcs, measured).  No voltage coefficient in the model.
    L = the root, rounded to RES_GRID; the head alone is 718 / 409 / 221 / 115 / 59 ohm at
    W 0.35 / 0.69 / 1.41 / 2.85 / 5.73, so a value below the head (+ the kit's lmin 0.5 um) raises.

`load()` checks the shape of every entry and raises ValueError naming each bad one; `overrides`
({"M7": {"w": 40}}) changes entries for planted-fault cases only.  Cap.w/Cap.l and Res.l are always
filled (from the value at the parameter's default when the value is a parameter), so layout code
reads one form.
"""
from __future__ import annotations

import copy
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .paths import REPO

FET_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
#: the cell without its bank capacitors (`bank_caps`) is `<cell>` + this
ACTIVE_SUFFIX = "_active"

# ---------------------------------------------------------------- kit constants (tt, 27 C)
MIM_CA = 2e-15          # F/um2, sw_cap_mim_ca (parameters_cap_nom.spice)
MIM_DW = 0.15           # um, sw_cap_mim_dw * 1e6
MIM_GRID = 0.01         # um, rounding of a fixed MiM side (keeps the centre on the 5 nm grid)
XHPO_W = 0.35           # um, res_xhigh_po_0p35
XHPO_RS = 2000.0        # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs
XHPO_DL = 0.0592        # um, leff = l - 0.0592
RES_GRID = 0.01         # um
RES_LMIN = 0.5          # um, the kit device generators' lmin of the precision poly resistors
HPO_RS = 325.0          # ohm/sq, sw_sky130_fd_pr__res_high_po_rs
HPO_HEAD_PS = 345.8312  # ohm, rhead_ps (one head, l = 1, w = weff + 0.1558)
HPO_HEAD_DW = 0.1558    # um
HPO_DL = 0.247          # um, leff = l + 0.247
HPO_DW = -0.001         # um, rbody_dw at sw_polycd = 0
HPO_TC1, HPO_TC2, HPO_TNOM = 0.514e-3, 0.122e-5, 30.0   # the body's model temperature coefficients
TEMP = 27.0             # C, the temperature the values are sized at
#: model -> (family, W um): the kit's fixed-width precision poly resistors
RES_MODELS = {f"res_{fam}_{tag}": (fam, w) for fam in ("xhigh_po", "high_po")
              for tag, w in (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41), ("2p85", 2.85), ("5p73", 5.73))}
RES_DEFAULT = "res_xhigh_po_0p35"


def _weff_body(w: float = XHPO_W) -> float:
    return w - 0.056 - 0.0672 * max(0.69 - w, 0.0)


def xhpo_ohm(l_um: float, w: float = XHPO_W) -> float:
    """R of sky130_fd_pr__res_xhigh_po of W w (default the 0p35) and length l_um (tt, zero bias) by the
    kit model's equations."""
    we = _weff_body(w)
    return 2 * 188.2 / (we + 1.41) + XHPO_RS * (l_um - XHPO_DL) / we


def hpo_ohm(l_um: float, w: float) -> float:
    """R of sky130_fd_pr__res_high_po of W w, length l_um (tt, TEMP) by the kit model's equations."""
    we = w + HPO_DW - 0.0672 * max(0.69 - w, 0.0)
    dt = TEMP - HPO_TNOM
    return HPO_HEAD_PS / (we + HPO_HEAD_DW) + HPO_RS * (l_um + HPO_DL) / we * (1 + HPO_TC1 * dt + HPO_TC2 * dt * dt)


def res_ohm(model: str, l_um: float) -> float:
    """R (tt, 27 C, zero bias) of kit resistor `model` (a RES_MODELS key) of length l_um."""
    fam, w = RES_MODELS[model]
    return xhpo_ohm(l_um, w) if fam == "xhigh_po" else hpo_ohm(l_um, w)


def res_length(model: str, ohm: float) -> float:
    """L (um, on RES_GRID) of kit resistor `model` whose model R is `ohm` (R is linear in L);
    raises ValueError below the kit's lmin."""
    r0, r1 = res_ohm(model, 0.0), res_ohm(model, 1.0)
    l_um = round(round((ohm - r0) / (r1 - r0) / RES_GRID) * RES_GRID, 6)
    if l_um < RES_LMIN:
        raise ValueError(f"{ohm:g} ohm as {model} needs L = {l_um:g} um < lmin {RES_LMIN:g} um "
                         f"(R at lmin {res_ohm(model, RES_LMIN):.1f} ohm): choose a lower-ohm model")
    return l_um


def xhpo_length(ohm: float) -> float:
    """L (um, on RES_GRID) of the res_xhigh_po_0p35 whose model R at tt is `ohm` (R is linear in L)."""
    return res_length(RES_DEFAULT, ohm)


def mim_cap(w: float, l: float) -> float:
    """C (F) of a cap_mim_m3_1 of W x L um at the nominal kit parameters."""
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def mim_side(c: float) -> float:
    """Side (um, on MIM_GRID) of the square cap_mim_m3_1 of capacitance c (F)."""
    s = math.sqrt(c / MIM_CA) - MIM_DW
    return round(round(s / MIM_GRID) * MIM_GRID, 6)


def mim_side_expr(param: str) -> str:
    """The square MiM side as a SPICE expression of subckt parameter `param` (C = param exactly)."""
    return f"sqrt({param}/{MIM_CA:g})-{MIM_DW:g}"


@dataclass
class Fet:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int

    @property
    def kind(self) -> str:
        return "p" if self.model.startswith("pfet") else "n"

    @property
    def lvt(self) -> bool:
        return self.model.endswith("_lvt")

    @property
    def moscap(self) -> bool:
        return self.d == self.s == self.b


@dataclass
class Cap:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    value: float | None = None     # F (None: old form, W/L given)
    param: str | None = None       # subckt parameter the value follows (None: fixed)


@dataclass
class Res:
    name: str
    a: str
    b: str
    l: float
    ohm: float | None = None       # the value it was sized from (None: old form, L given)
    model: str = RES_DEFAULT       # a RES_MODELS key (kit symbol / subckt name without sky130_fd_pr__)

    @property
    def w(self) -> float:
        return RES_MODELS[self.model][1]


@dataclass
class Design:
    cell: str
    pins: list[str]
    fets: dict[str, Fet] = field(default_factory=dict)     # yaml order
    caps: dict[str, Cap] = field(default_factory=dict)
    res: dict[str, Res] = field(default_factory=dict)
    params: dict[str, float] = field(default_factory=dict)  # subckt parameters, yaml order
    bank_caps: list[str] = field(default_factory=list)     # caps attached from outside (yaml bank_caps)

    def names(self) -> list[str]:
        return [*self.fets, *self.caps, *self.res]

    def bank_nets(self) -> list[str]:
        """The bank caps' nets that are not pins, first seen over bank_caps (top, then bottom)."""
        out: list[str] = []
        for n in self.bank_caps:
            c = self.caps[n]
            out += [x for x in (c.top, c.bottom) if x not in self.pins and x not in out]
        return out

    def active(self) -> "Design":
        """The cell the layout draws: every device but the bank caps; pins = pins + bank_nets();
        only the parameters its caps still use.  Raises ValueError without bank caps."""
        if not self.bank_caps:
            raise ValueError(f"{self.cell}: no bank_caps, so no {self.cell}{ACTIVE_SUFFIX} cell")
        a = Design(self.cell + ACTIVE_SUFFIX, [*self.pins, *self.bank_nets()])
        a.fets = copy.deepcopy(self.fets)
        a.caps = {k: copy.deepcopy(v) for k, v in self.caps.items() if k not in self.bank_caps}
        a.res = copy.deepcopy(self.res)
        used = {c.param for c in a.caps.values() if c.param}
        a.params = {k: v for k, v in self.params.items() if k in used}
        dangling = [n for n in a.pins if n not in a.nets()]
        if dangling:
            raise ValueError(f"{a.cell}: pin(s) {dangling} touch no device of the cell")
        return a

    def nets(self) -> list[str]:
        """Every net a device touches (first-seen order; resistor bodies are vss)."""
        out: list[str] = []
        for f in self.fets.values():
            out += [f.d, f.g, f.s, f.b]
        for c in self.caps.values():
            out += [c.top, c.bottom]
        for r in self.res.values():
            out += [r.a, r.b, "vss"]
        return list(dict.fromkeys(out))


def yaml_path(cell: str) -> Path:
    return REPO / "design" / f"{cell}.yaml"


def _num(v) -> float | None:
    if isinstance(v, bool):
        return None
    if isinstance(v, (int, float)):
        return float(v)
    if isinstance(v, str):
        try:
            return float(v)
        except ValueError:
            return None
    return None


def load(path: Path, overrides: dict | None = None) -> Design:
    y = yaml.safe_load(Path(path).read_text())
    d = Design(str(y["cell"]), [str(p) for p in y["pins"]])
    ov = overrides or {}
    errs: list[str] = []
    for k, v in (y.get("parameters") or {}).items():
        x = _num(v)
        if x is None or x <= 0:
            errs.append(f"parameter {k}: default must be a positive number, got {v!r}")
            continue
        d.params[str(k)] = x
    for name, v in (y.get("devices") or {}).items():
        if not isinstance(v, list) or len(v) != 8:
            errs.append(f"{name}: expected [model, d, g, s, b, W, L, nf], got {v}")
            continue
        model, dn, gn, sn, bn, w, l, nf = v
        if model not in FET_MODELS:
            errs.append(f"{name}: unknown fet model {model} (known: {FET_MODELS})")
            continue
        if int(nf) != nf or nf < 1:
            errs.append(f"{name}: nf must be a positive integer ({nf})")
            continue
        d.fets[str(name)] = Fet(str(name), model, str(dn), str(gn), str(sn), str(bn), float(w), float(l), int(nf))
    for name, v in (y.get("capacitors") or {}).items():
        if isinstance(v, dict):
            if set(v) != {"top", "bottom", "value"}:
                errs.append(f"{name}: expected {{top, bottom, value}}, got keys {sorted(v)}")
                continue
            val, param = _num(v["value"]), None
            if val is None:
                param = str(v["value"])
                if param not in d.params:
                    errs.append(f"{name}: value {v['value']!r} is neither a number nor a parameter {sorted(d.params)}")
                    continue
                val = d.params[param]
            if val <= 0:
                errs.append(f"{name}: value must be positive ({val})")
                continue
            s = mim_side(val)
            d.caps[str(name)] = Cap(str(name), str(v["top"]), str(v["bottom"]), s, s, val, param)
            continue
        if not isinstance(v, list) or len(v) != 4:
            errs.append(f"{name}: expected {{top, bottom, value}} or [top, bottom, W, L], got {v}")
            continue
        d.caps[str(name)] = Cap(str(name), str(v[0]), str(v[1]), float(v[2]), float(v[3]))
    for name, v in (y.get("resistors") or {}).items():
        if isinstance(v, dict):
            if set(v) not in ({"a", "b", "ohm"}, {"a", "b", "ohm", "model"}):
                errs.append(f"{name}: expected {{a, b, ohm}} or {{a, b, ohm, model}}, got keys {sorted(v)}")
                continue
            ohm = _num(v["ohm"])
            if ohm is None or ohm <= 0:
                errs.append(f"{name}: ohm must be a positive number ({v['ohm']!r})")
                continue
            model = str(v.get("model", RES_DEFAULT))
            if model not in RES_MODELS:
                errs.append(f"{name}: unknown resistor model {model} (known: {sorted(RES_MODELS)})")
                continue
            try:
                l_um = res_length(model, ohm)
            except ValueError as e:
                errs.append(f"{name}: {e}")
                continue
            d.res[str(name)] = Res(str(name), str(v["a"]), str(v["b"]), l_um, ohm, model)
            continue
        if not isinstance(v, list) or len(v) != 3:
            errs.append(f"{name}: expected {{a, b, ohm}} or [a, b, L], got {v}")
            continue
        d.res[str(name)] = Res(str(name), str(v[0]), str(v[1]), float(v[2]))
    bank = y.get("bank_caps") or []
    if not isinstance(bank, list) or not all(isinstance(b, str) for b in bank):
        errs.append(f"bank_caps: expected a list of capacitor names, got {bank!r}")
    else:
        unknown = [b for b in bank if b not in d.caps]
        if unknown:
            errs.append(f"bank_caps: {unknown} are not capacitors of the yaml ({sorted(d.caps)})")
        elif len(set(bank)) != len(bank):
            errs.append(f"bank_caps: repeated name in {bank}")
        else:
            d.bank_caps = list(bank)
    names = d.names()
    if len({n.lower() for n in names}) != len(names):
        errs.append(f"repeated device name in {names}")
    clash = {p.lower() for p in d.params} & {n.lower() for n in d.nets()}
    if clash:
        errs.append(f"parameter name(s) {sorted(clash)} also used as a net")
    for name, changes in ov.items():
        obj = d.fets.get(name) or d.caps.get(name) or d.res.get(name)
        if obj is None:
            errs.append(f"override of unknown device {name}")
            continue
        for k, val in changes.items():
            setattr(obj, k, val)
    if errs:
        raise ValueError(f"{path}: " + "; ".join(errs))
    return d
