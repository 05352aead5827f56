"""Known-answer stand-ins for gyrator_core's port stability (a test fixture, ideal parts, never a
design): a lightly damped mode whose pole sits a chosen fraction `zeta` = Re p / |p| of its
frequency inside (zeta < 0) or outside (zeta > 0) the left half-plane, with the port open or into
50 ohm, behind a background of well-damped poles (an RC ladder and a port capacitance, so that the
port impedance is not a bare second-order one).  One cell per call: `netlist(...)` writes the
stand-in (.subckt gyrator_core, the pins of the real core, C1 / C2 off the port for the benches'
alter lines); `poles(...)` gives the exact natural frequencies of the same element list by the
generalised eigenvalues of its nodal matrices (G + s C) x = 0, the known answer.

  * kind "50":   L - C - R (R < 0) in series from the port to ground: into 50 ohm the loop resistance
                 is 50 + R; the open port is stable (its only loop is through the 1 Gohm DC path);
  * kind "open": C || (L + RS) || GP at the port (GP < 0: a negative conductance): the open port's
                 mode; 50 ohm swamps it.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from scipy.linalg import eig
from scipy.optimize import brentq

PINS = ["vbp", "vss", "in", "ibb", "vdd", "vtn", "vb2", "vbn6", "band", "vg3", "vtp", "vbn1"]
F_MODE = 17e6                     # the core's floating-capacitor mode into 50 ohm sits at 13-25 MHz
L_MODE = 60e-9
C_MODE = 1 / ((2 * math.pi * F_MODE) ** 2 * L_MODE)
N_LADDER, R_LADDER, C_LADDER = 12, 30.0, 0.5e-12
C_PORT = 0.3e-12
RLOAD = 50.0


def elements(kind: str, r: float, f_hz: float = F_MODE) -> list[tuple[str, str, str, float]]:
    """(type, node+, node-, value) of the stand-in; r sets the mode: the series resistance (kind 50,
    ohm) or the port's conductance GP (kind open, S); f_hz its frequency (L_MODE x F_MODE / f_hz,
    C for f_hz: the mode's impedance level scales with its period)."""
    lm = L_MODE * F_MODE / f_hz
    cm = 1 / ((2 * math.pi * f_hz) ** 2 * lm)
    if kind == "50":
        el = [("L", "in", "m", lm), ("C", "m", "n", cm), ("R", "n", "vss", r), ("R", "in", "vss", 1e9)]
    elif kind == "open":
        el = [("C", "in", "vss", cm), ("L", "in", "m", lm), ("R", "m", "vss", 0.1)]
        if r != 0:
            el.append(("R", "in", "vss", 1.0 / r))
    else:
        raise ValueError(kind)
    el.append(("C", "in", "vss", C_PORT))
    prev = "in"
    for k in range(N_LADDER):
        el += [("R", prev, f"l{k}", R_LADDER), ("C", f"l{k}", "vss", C_LADDER)]
        prev = f"l{k}"
    return el


def mna(el: list) -> tuple[np.ndarray, np.ndarray, dict, int]:
    """(G, C, {node: index}, size) of the element list: nodal analysis with one current unknown per
    inductor (vss is the reference)."""
    nodes = sorted({n for _, a, b, _ in el for n in (a, b)} - {"vss"})
    ind = [e for e in el if e[0] == "L"]
    n = len(nodes) + len(ind)
    G = np.zeros((n, n))
    C = np.zeros((n, n))
    ix = {nd: i for i, nd in enumerate(nodes)}

    def stamp(M, a, b, y):
        for p, q, sgn in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p in ix and q in ix:
                M[ix[p], ix[q]] += sgn * y
    k = len(nodes)
    for t, a, b, v in el:
        if t == "R":
            stamp(G, a, b, 1 / v)
        elif t == "C":
            stamp(C, a, b, v)
        else:
            for nd, sgn in ((a, 1), (b, -1)):
                if nd in ix:
                    G[ix[nd], k] += sgn
                    G[k, ix[nd]] += sgn
            C[k, k] = -v
            k += 1
    return G, C, ix, n


def poles(el: list, load_ohm: float | None) -> np.ndarray:
    """Natural frequencies (rad/s) of the element list, the port open (None) or into load_ohm."""
    el = list(el) + ([("R", "in", "vss", load_ohm)] if load_ohm else [])
    G, C, _, _ = mna(el)
    w = eig(-G, C, right=False)
    return w[np.isfinite(w)]


def mode(el: list, load_ohm: float | None, f_hz: float = F_MODE) -> complex:
    """The pole nearest the mode's frequency (Im p >= 0)."""
    p = poles(el, load_ohm)
    p = p[p.imag >= 0]
    return p[np.argmin(np.abs(np.abs(p) - 2 * math.pi * f_hz))]


def zeta_of(kind: str, r: float, f_hz: float = F_MODE) -> float:
    p = mode(elements(kind, r, f_hz), RLOAD if kind == "50" else None, f_hz)
    return float(p.real / abs(p))


def r_for(kind: str, zeta: float, f_hz: float = F_MODE) -> float:
    """The resistance (kind 50) or conductance (kind open) that puts the mode at Re p / |p| = zeta
    (known to the solver's digits)."""
    lo, hi = (-60.0, -40.0) if kind == "50" else (-0.2, 0.2)
    return brentq(lambda r: zeta_of(kind, r, f_hz) - zeta, lo, hi, xtol=1e-14, rtol=1e-14)


def netlist(path: Path, kind: str, zeta: float, f_hz: float = F_MODE) -> dict:
    """Write the stand-in with its mode at zeta; -> {path, r, zeta (exact), f_Hz, rightmost (Re p / |p|
    of the rightmost pole at each termination: the known answer)}."""
    r = r_for(kind, zeta, f_hz)
    el = elements(kind, r, f_hz)
    lines = [f"* stab_tank ({kind}, zeta {zeta:+.3g}, {f_hz:.4g} Hz): a known-answer stand-in, ideal parts (tests/cases/stab_tank.py)",
             f".subckt gyrator_core {' '.join(PINS)}"]
    for i, (t, a, b, v) in enumerate(el):
        lines.append(f"{t}T{i} {a} {b} {v!r}")
    lines += ["RDD vdd vss 1k", "C1 nc1 vss 1p", "C2 nc1 vss 1p", "RC nc1 vss 1k", ".ends"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    right = {}
    for term, load in (("open", None), ("50ohm", RLOAD)):
        p = poles(el, load)
        p = p[np.abs(p) > 2 * math.pi * 3e4]          # the DC block's and the DC path's slow poles
        right[term] = float(max(p.real / np.abs(p)))
    m = mode(el, RLOAD if kind == "50" else None, f_hz)
    return dict(path=path, r=r, zeta=float(m.real / abs(m)), f_Hz=float(abs(m) / (2 * math.pi)), rightmost=right)
