"""ngspice decks of study C (one kit load per run, points looped with `alter`).

A `Design` carries one sizing (FETS / PASSIVES / BIAS / PINS / band pins) and its output folder
build/redesign_c/<name>/; every run gets its own folder below it (pgflow.ngspice.run).
"""
from __future__ import annotations

import copy
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from analysis.redesign.c import core_c
from pgflow import ngspice
from pgflow.paths import BUILD

ROOT = BUILD / "redesign_c"
F0 = 100e6


@dataclass
class Design:
    name: str = "c"
    fets: dict = field(default_factory=lambda: copy.deepcopy(core_c.FETS))
    passives: dict = field(default_factory=lambda: copy.deepcopy(core_c.PASSIVES))
    bias: dict = field(default_factory=lambda: copy.deepcopy(core_c.BIAS))
    pins: tuple = core_c.PINS
    band_pins: dict = field(default_factory=lambda: copy.deepcopy(core_c.BAND_PINS))
    extra_bias: list = field(default_factory=lambda: list(core_c.EXTRA_BIAS))
    bench_bypass: bool = False      # study B's ideal 20 pF on vb2 / vbp at the bench (reproduction only)
    rs1: float = max(core_c.RS1_OHM, 1e-3)    # series resistance of C1 / C2 (bank switches, RS2)
    rs2: float = max(core_c.RS2_OHM, 1e-3)
    tau1: float = 0.0               # > 0: series R of C1 / C2 = tau / C (a bank whose unit switches scale
    tau2: float = 0.0               #      with their caps: constant R C per branch), set per point
    trim_dev: tuple = ("MTN", "MTP")
    trims: tuple = ()               # map trims (A); empty: the study's default
    c2s: tuple = ()
    # operating-point guess (the core has a second, dead DC state: every run starts from the live one)
    nodeset: dict = field(default_factory=lambda: {"in": 1.1, "xdut.g9": 1.3, "xdut.v2": 1.0, "xdut.v1": 0.32,
                                                   "xdut.v3": 1.0, "xdut.v4": 0.66, "xdut.e": 0.26})

    @property
    def out(self) -> Path:
        return ROOT / self.name

    @property
    def netlist(self) -> Path:
        return self.out / "core_c.spice"

    def write_netlist(self) -> Path:
        self.out.mkdir(parents=True, exist_ok=True)
        self.netlist.write_text(f"* gyrator_core_c, design {self.name} (analysis/redesign/c/core_c.py)\n"
                                + core_c.render_subckt(self.fets, self.passives, self.pins))
        return self.netlist

    def header(self, corner: str, vdd: str, band: int = 1, c1: float = 2e-12, c2: float = 0.8e-12) -> str:
        lvl = {"vdd": vdd, 0: 0.0, "0": 0.0}
        bandsrc = [f"V{p.upper()} {p} 0 {lvl[v]}" for p, v in self.band_pins[band].items()]
        byp = ["CBYP2 vb2 0 20p", "CBYPP vbp vdd 20p"] if self.bench_bypass else []
        return "\n".join([
            f"study C {self.name} {corner} {vdd} band {band}",
            f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
            ".temp 27", f".include {self.netlist}",
            core_c.render_bias(self.fets, self.bias, self.extra_bias).rstrip(),
            f"VDD vdd 0 {vdd}", f"VDDB vddb 0 {vdd}", *byp, *bandsrc,
            ".nodeset " + " ".join(f"v({k})={v:g}" for k, v in self.nodeset_for(corner, float(vdd)).items()),
            f"XDUT in vdd 0 {' '.join(self.pins[3:])} gyrator_core_c c1={c1:g} c2={c2:g} "
            f"rs1={self.rs1:g} rs2={self.rs2:g}", ""])

    def nodeset_for(self, corner: str, vdd: float) -> dict:
        """Operating-point guess per condition (measured op of the study cores), port from the divider."""
        ns = dict(self.nodeset)
        k = corner[:2] if corner[:2] in ("tt", "ss", "ff") else "tt"
        g9 = {"tt": 1.30, "ss": 1.37, "ff": 1.25}[k]
        ns.update({"xdut.g9": g9, "xdut.v2": {"tt": 1.0, "ss": 1.05, "ff": 0.93}[k],
                   "xdut.v3": vdd - {"tt": 0.70, "ss": 0.745, "ff": 0.645}[k],
                   "xdut.v4": {"tt": 0.66, "ss": 0.69, "ff": 0.635}[k],
                   "in": min(vdd - 0.3, (g9 - 0.28 * vdd) / 0.72)})
        return ns

    def cap_lines(self, c1: float, c2: float) -> list[str]:
        out = [f"alter c.xdut.c1 = {c1:g}", f"alter c.xdut.c2 = {c2:g}"]
        if self.tau1 > 0:
            out.append(f"alter r.xdut.rs1 = {self.tau1 / c1:g}")
        if self.tau2 > 0:
            out.append(f"alter r.xdut.rs2 = {self.tau2 / c2:g}")
        return out

    def trim_lines(self, trim: float) -> list[str]:
        """trim > 0 draws that DC current out of v3 (MTN), < 0 feeds it in (MTP); replicas 1 finger."""
        nfn, nfp = self.fets[self.trim_dev[0]][7], self.fets[self.trim_dev[1]][7]
        return [f"alter ITN dc = {max(trim, 0.0) / nfn:g}", f"alter ITP dc = {max(-trim, 0.0) / nfp:g}"]


def tag_of(corner: str, vdd: str) -> str:
    return f"{corner}_{vdd.replace('.', 'p')}"


def points_deck(d: Design, corner: str, vdd: str, pts: list, band: int = 1) -> str:
    lines = [d.header(corner, vdd, band), "IAC 0 in dc 0 ac 1", ".control"]
    last = None
    for i, (trim, c1, c2) in enumerate(pts):
        if trim != last:
            lines += d.trim_lines(trim) + ["op", "let idd = -i(vdd) - i(vddb)", f"echo IDD {trim:g} $&idd",
                                            "destroy all"]
            last = trim
        lines += d.cap_lines(c1, c2) + [f"ac lin 1 {F0:g} {F0:g}",
                  "let zr = real(v(in))", "let zi = imag(v(in))", f"echo PT {i} $&zr $&zi", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(d: Design, corner: str, vdd: str, pts: list, tag: str, band: int = 1):
    """-> array (n, 5): trim, c1, c2, Rloss ohm, Leq nH; and {trim: Idd mA}."""
    r = ngspice.run(points_deck(d, corner, vdd, pts, band), d.out / f"{tag_of(corner, vdd)}_{tag}", tag)
    res, idd = {}, {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["PT"] and len(f) == 4:
            res[int(f[1])] = (float(f[2]), float(f[3]) / (2 * np.pi * F0) * 1e9)
        elif f[:1] == ["IDD"] and len(f) == 3:
            idd[float(f[1])] = float(f[2]) * 1e3
    if len(res) != len(pts):
        raise ngspice.NgspiceError(f"{tag}: {len(res)} of {len(pts)} points printed")
    return np.array([(*pts[i], *res[i]) for i in range(len(pts))]), idd
