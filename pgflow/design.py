"""The one reader of design/<cell>.yaml (devices, nets, sizes) for the schematic and layout generators.

    devices:    name: [model, drain, gate, source, body, W_total, L, nf]
    capacitors: name: [top, bottom, W, L]      (cap_mim_m3_1: top = capm/met4 = c0, bottom = met3 = c1)
    resistors:  name: [a, b, L]                (res_xhigh_po_0p35, body = vss)

`load()` checks the shape of every entry and raises ValueError naming each bad one; `overrides`
({"M7": {"w": 40}}) changes entries for planted-fault cases only.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .paths import REPO

FET_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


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


@dataclass
class Cap:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Res:
    name: str
    a: str
    b: str
    l: float


@dataclass
class Design:
    cell: str
    pins: list[str]
    fets: dict[str, Fet] = field(default_factory=dict)     # yaml order
    caps: dict[str, Cap] = field(default_factory=dict)
    res: dict[str, Res] = field(default_factory=dict)

    def names(self) -> list[str]:
        return [*self.fets, *self.caps, *self.res]


def yaml_path(cell: str) -> Path:
    return REPO / "design" / f"{cell}.yaml"


def load(path: Path, overrides: dict | None = None) -> Design:
    y = yaml.safe_load(Path(path).read_text())
    d = Design(str(y["cell"]), [str(p) for p in y["pins"]])
    ov = overrides or {}
    errs: list[str] = []
    for name, v in (y.get("devices") or {}).items():
        if len(v) != 8:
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
        if len(v) != 4:
            errs.append(f"{name}: expected [top, bottom, W, L], got {v}")
            continue
        d.caps[str(name)] = Cap(str(name), str(v[0]), str(v[1]), float(v[2]), float(v[3]))
    for name, v in (y.get("resistors") or {}).items():
        if len(v) != 3:
            errs.append(f"{name}: expected [a, b, L], got {v}")
            continue
        d.res[str(name)] = Res(str(name), str(v[0]), str(v[1]), float(v[2]))
    names = d.names()
    if len({n.lower() for n in names}) != len(names):
        errs.append(f"repeated device name in {names}")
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
