"""SCHEMATIC.md (z6d without its parasitics): hybrid views between z6d's plain schematic and its sch_par.

    python analysis/redesign/e/sch_hybrid.py VIEW OUT MOD[&MOD..]

VIEW is a sch_par netlist (build/gyrator_core/gyrator_core.sch_par.spice of a variant copy); OUT the
hybrid written.  The hybrid keeps sch_par's finger split always and removes parasitic groups:
  noR            every RP_* resistor set to 1 mohm (the per-net R networks gone)
  noR-NET[+NET]  the same, except the RP_ of the named nets (their R kept)
  onlyR-NET      the RP_ of NET alone set to 1 mohm (the rest kept)
  noC            every CP* capacitor removed
  noC-NET[+NET]  every CP* removed except those touching one of the named nets
  onlyC-NET      the CP* touching NET removed (the rest kept)
  noJ            the pw2dn well junctions (VJUNCn / XJUNCn) removed
  base           nothing removed
Designed elements to try on a hybrid or on the plain schematic are added by sch_add.py.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path


def net(tok: str) -> str:
    return tok.split("__")[0]


def apply(text: str, mods: str) -> str:
    lines = text.split("\n")
    for m in mods.split("&"):
        if m == "base":
            continue
        kind, _, arg = m.partition("-")
        nets = set(arg.split("+")) if arg else set()
        if kind in ("noR", "onlyR"):
            for i, ln in enumerate(lines):
                f = ln.split()
                if f and f[0].startswith("RP_"):
                    n = f[0].split("_")[1]
                    drop = (n not in nets) if kind == "noR" else (n in nets)
                    if drop:
                        lines[i] = " ".join(f[:3] + ["1e-3"])
        elif kind in ("noC", "onlyC"):
            out = []
            for ln in lines:
                f = ln.split()
                if f and re.fullmatch(r"CP\d+", f[0]):
                    touch = net(f[1]) in nets or net(f[2]) in nets
                    drop = (not touch) if kind == "noC" else touch
                    if drop:
                        continue
                out.append(ln)
            lines = out
        elif kind == "noJ":
            lines = [ln for ln in lines if not re.match(r"[VX]JUNC\d+ ", ln)]
        else:
            raise SystemExit(f"unknown modification {m}")
    return "\n".join(lines)


if __name__ == "__main__":
    view, out, mods = sys.argv[1:4]
    Path(out).write_text(apply(Path(view).read_text(), mods))
    print(out)
