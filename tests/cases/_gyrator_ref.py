"""Reference LVS netlist of a core written straight from a design yaml (not a cell): used with
the sign-off test cell gyrator_core_v1 (the old core) and any yaml of the same form.

The same element form the xschem LVS netlist has (pgflow.xschem, lvs_netlist 1): fets
`XM d g s b sky130_fd_pr__<model> L= W= nf= m=1` (W = total width), MiM `XC top bot
sky130_fd_pr__cap_mim_m3_1 W= L= m=1`, resistors `XR a b vss sky130_fd_pr__res_xhigh_po_0p35
L= mult=1 m=1`.  Used for layouts built from a yaml that has no schematic (the scaled-size
generator check) and as an independent second reference for the nominal test cell.
"""
from __future__ import annotations

from pathlib import Path

import yaml


def _g(v) -> str:
    return ("%.6f" % float(v)).rstrip("0").rstrip(".")


def write_ref(yaml_path, out: Path, top: str) -> Path:
    """`top`: the .subckt name to write (no default: the caller names its cell)."""
    y = yaml.safe_load(Path(yaml_path).read_text())
    lines = [f"* reference netlist of {top} written from {yaml_path}", f".subckt {top} " + " ".join(y["pins"])]
    for n, (model, d, g, s, b, w, l, nf) in y["devices"].items():
        lines.append(f"X{n} {d} {g} {s} {b} sky130_fd_pr__{model} L={_g(l)} W={_g(w)} nf={int(nf)} m=1")
    for n, (top_n, bot, w, l) in (y.get("capacitors") or {}).items():
        lines.append(f"X{n} {top_n} {bot} sky130_fd_pr__cap_mim_m3_1 W={_g(w)} L={_g(l)} m=1")
    for n, (a, b, l) in (y.get("resistors") or {}).items():
        lines.append(f"X{n} {a} {b} vss sky130_fd_pr__res_xhigh_po_0p35 L={_g(l)} mult=1 m=1")
    lines += [".ends", ".end", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
