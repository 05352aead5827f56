"""ngspice decks of the strategy-B study (one kit load per run, points looped with `alter`)."""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from analysis.redesign.b import core_b
from pgflow import ngspice
from pgflow.paths import BUILD

OUT = BUILD / "redesign_b"
NETLIST = OUT / "core_b.spice"
F0 = 100e6


def write_netlist(fets=None, passives=None) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text("* gyrator_core_b (analysis/redesign/b/core_b.py)\n"
                       + core_b.render_subckt(fets, passives))
    return NETLIST


def header(corner: str, vdd: str, c1: float = core_b.C1_DEFAULT, c2: float = core_b.C2_DEFAULT,
           bias=None, fets=None, band: int = 1) -> str:
    return f"""strategy B {corner} {vdd}
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp 27
.include {NETLIST}
{core_b.render_bias(fets, bias)}
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
CBYP2 vb2 0 20p
CBYPP vbp vdd 20p
VBANDN bandn 0 {0.0 if band == 2 else vdd}
XDUT in vdd 0 {' '.join(core_b.PINS[3:])} gyrator_core_b c1={c1:g} c2={c2:g}
"""


def trim_lines(trim: float) -> list[str]:
    """trim > 0 draws that DC current out of v3 (MTN), < 0 feeds it in (MTP).

    The references feed one-finger replicas, so each carries trim / nf of its trim device."""
    nfn, nfp = core_b.FETS["MTN"][7], core_b.FETS["MTP"][7]
    return [f"alter ITN dc = {max(trim, 0.0) / nfn:g}", f"alter ITP dc = {max(-trim, 0.0) / nfp:g}"]


def points_deck(corner: str, vdd: str, pts: list[tuple[float, float, float]], **kw) -> str:
    """Zin at F0 for each (trim, c1, c2); an operating point (Idd) per new trim."""
    lines = [header(corner, vdd, **kw), "IAC 0 in dc 0 ac 1", ".control"]
    last = None
    for i, (trim, c1, c2) in enumerate(pts):
        if trim != last:
            lines += trim_lines(trim) + ["op", "let idd = -i(vdd) - i(vddb)", f"echo IDD {trim:g} $&idd", "destroy all"]
            last = trim
        lines += [f"alter c.xdut.c1 = {c1:g}", f"alter c.xdut.c2 = {c2:g}", f"ac lin 1 {F0:g} {F0:g}",
                  "let zr = real(v(in))", "let zi = imag(v(in))", f"echo PT {i} $&zr $&zi",
                  "destroy all"]   # ngspice keeps every plot: without this each point gets slower
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(corner: str, vdd: str, pts: list, tag: str, **kw) -> tuple[np.ndarray, dict]:
    """-> array (n, 5): trim, c1, c2, Rloss ohm, Leq nH; and {trim: Idd mA}."""
    r = ngspice.run(points_deck(corner, vdd, pts, **kw), OUT / f"{corner}_{vdd.replace('.', 'p')}_{tag}", tag)
    res = {}
    idd = {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["PT"] and len(f) == 4:
            res[int(f[1])] = (float(f[2]), float(f[3]) / (2 * np.pi * F0) * 1e9)
        elif f[:1] == ["IDD"] and len(f) == 3:
            idd[float(f[1])] = float(f[2]) * 1e3
    if len(res) != len(pts):
        raise ngspice.NgspiceError(f"{tag}: {len(res)} of {len(pts)} points printed")
    out = np.array([(*pts[i], *res[i]) for i in range(len(pts))])
    return out, idd
