"""Port stability of gyrator_core by two methods that must agree.

    python sim/gyrator_core/stability.py [--view schematic] [--corner tt] [--supply 1.8]

1. Pole fit: tests/cases/stab_ac.spice gives Z(f) over a wide band; AAA rational approximation
   (Nakatsukasa, Sete, Trefethen 2018; written here, no stability enforced: a fit that forces its
   poles into the left half-plane could never report an unstable port) of Z(s) gives the poles of
   the OPEN port, of 1/(Z(s) + RLOAD) those of the port INTO 50 ohm.  A pole inside the fitted band
   with Re p > RHP_MARGIN |p| and a residue above the fit's noise is a right-half-plane pole.
2. Transient kick: tests/cases/stab_kick.spice kicks the port with a short current pulse, open and
   into 50 ohm (through an ideal DC block); the peak-to-peak of V(in) about its straight-line trend
   over the last third of the run against the middle third: GROWTH_UNSTABLE or more (the response
   does not decay) is unstable, and so is a port that ran away from its operating point (RUNAWAY_V).
Both are evaluated per termination; `agree` says whether the two methods give the same verdict.
Limits by count: points per decade, AAA support points, run length and step are fixed numbers.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import benches as B  # noqa: E402

from pgflow import ngspice  # noqa: E402

RLOAD_OHM = 50.0                                  # the terminated case: a 50 ohm port
AC = dict(NPD=30, FSTART=1e4, FSTOP=1e10)         # the pole fit's sweep (points per decade, Hz)
AAA_TOL = 1e-10                                   # relative fit residual that ends AAA
AAA_MMAX = 80                                     # at most this many support points
RHP_MARGIN = 1e-4                                 # Re p > RHP_MARGIN |p|: right half-plane
# poles are trusted inside [FSTART * EDGE, FSTOP / EDGE] only: near the ends of the sweep AAA places
# poles that fit the data's edge, not the circuit (seen: a 7.8 GHz "RHP" pole of the schematic into
# 50 ohm whose kick did not move at all)
EDGE = 3.0
RESIDUE_FLOOR = 1e-8                              # |residue| / (max|F| * |p|) below this: a spurious pole
KICK = dict(IKICK=1e-6, T1=1e-9, TRISE=1e-11, TKICK=1e-9,   # 1 uA x 1 ns: 1 fC
            TSTOP=300e-9, TMAX=10e-12)                   # 300 ns in steps of at most 10 ps
GROWTH_UNSTABLE = 0.5        # last-third p2p / middle-third p2p at or above this: not decaying
P2P_FLOOR_V = 1e-9           # a response below this in both windows has decayed to nothing
# a port that ends this far from its operating point ran away (latched to a rail, or a limit cycle
# about another level): the 1 fC kick itself moves a ~0.4 pF port by a few mV only
RUNAWAY_V = 0.05
TERMINATIONS = ("open", "50ohm")


class StabilityError(RuntimeError):
    """The data do not give a verdict (fail closed)."""


# ------------------------------------------------------------------------------ AAA
def aaa(s: np.ndarray, F: np.ndarray, tol: float = AAA_TOL, mmax: int = AAA_MMAX):
    """AAA rational approximation of F(s) on the sample points s.  Returns (support points,
    values, weights) of the barycentric form r(s) = sum w f / (s - z) / sum w / (s - z)."""
    s = np.asarray(s, complex)
    F = np.asarray(F, complex)
    M = len(s)
    J = np.ones(M, bool)
    z, f = [], []
    C = np.zeros((M, 0), complex)
    R = np.full(M, F.mean())
    scale = np.max(np.abs(F))
    w = np.zeros(0)
    for _ in range(min(mmax, M - 1)):
        j = int(np.argmax(np.where(J, np.abs(F - R), -1.0)))
        z.append(s[j])
        f.append(F[j])
        J[j] = False
        with np.errstate(divide="ignore"):
            col = 1.0 / (s - s[j])
        col[j] = 0.0
        C = np.column_stack([C, col])
        fa = np.array(f)
        A = F[J, None] * C[J] - C[J] * fa[None, :]
        _, _, Vh = np.linalg.svd(A, full_matrices=False)
        w = Vh[-1].conj()
        N = C @ (w * fa)
        D = C @ w
        R = F.copy()
        R[J] = N[J] / D[J]
        if np.max(np.abs(F - R)) <= tol * scale:
            break
    return np.array(z), np.array(f), w


def aaa_poles(z: np.ndarray, f: np.ndarray, w: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Poles and residues of the barycentric form (generalised eigenvalue problem)."""
    m = len(z)
    E = np.zeros((m + 1, m + 1), complex)
    E[0, 1:] = w
    E[1:, 0] = 1.0
    E[1:, 1:] = np.diag(z)
    Bm = np.eye(m + 1, dtype=complex)
    Bm[0, 0] = 0.0
    from scipy.linalg import eig
    ev = eig(E, Bm, right=False)
    poles = ev[np.isfinite(ev)]
    res = []
    for p in poles:
        d = p - z
        if np.any(np.abs(d) == 0):
            res.append(0.0)
            continue
        n = np.sum(w * f / d)
        dd = -np.sum(w / d ** 2)
        res.append(n / dd)
    return poles, np.array(res, complex)


@dataclass
class FitVerdict:
    stable: bool
    rhp: list = field(default_factory=list)       # (f Hz, Re p / |p|) of each right-half-plane pole
    n_poles: int = 0
    residual: float = 0.0                          # max relative fit error on the samples


def fit_verdict(f_hz: np.ndarray, F: np.ndarray) -> FitVerdict:
    """Right-half-plane poles of the rational fit of F over the band of f_hz."""
    f_hz = np.asarray(f_hz, float)
    s = 2j * np.pi * f_hz
    sn = 2 * np.pi * 1e9                            # normalise s to Grad/s for conditioning
    z, fv, w = aaa(s / sn, F)
    R = _eval(s / sn, z, fv, w)
    residual = float(np.max(np.abs(R - F)) / np.max(np.abs(F)))
    if residual > 1e-4:
        raise StabilityError(f"AAA did not fit the data (relative residual {residual:.2g})")
    poles, res = aaa_poles(z, fv, w)
    poles = poles * sn
    res = res * sn
    band = (np.abs(poles) >= 2 * np.pi * f_hz[0] * EDGE) & (np.abs(poles) <= 2 * np.pi * f_hz[-1] / EDGE)
    real = np.abs(res) >= RESIDUE_FLOOR * np.max(np.abs(F)) * np.abs(poles)
    keep = band & real
    # a conjugate pair is one mode: keep the pole with Im p >= 0 (real poles have Im p = 0)
    rhp = [(abs(p) / (2 * np.pi), p.real / abs(p)) for p in poles[keep]
           if p.real > RHP_MARGIN * abs(p) and p.imag >= -1e-9 * abs(p)]
    return FitVerdict(stable=not rhp, rhp=rhp, n_poles=int(keep.sum()), residual=residual)


def _eval(s, z, f, w):
    d = s[:, None] - z[None, :]
    with np.errstate(divide="ignore", invalid="ignore"):
        C = 1.0 / d
        r = (C @ (w * f)) / (C @ w)
    hit = np.isclose(d, 0).any(axis=1)
    for i in np.nonzero(hit)[0]:
        r[i] = f[np.argmin(np.abs(d[i]))]
    return r


# ------------------------------------------------------------------------------ kick
@dataclass
class KickVerdict:
    stable: bool
    growth: float          # p2p(last third) / p2p(middle third)
    p2p_mid_V: float
    p2p_last_V: float
    shift_V: float = 0.0   # median of the last third minus the operating point


def _p2p_detrended(t: np.ndarray, v: np.ndarray) -> float:
    """Peak-to-peak about the window's straight-line trend: a node relaxing slowly through a large
    resistance is a drift, not a growing oscillation (a slow real right-half-plane pole is the
    pole fit's to find: its sweep starts at 10 kHz)."""
    a, b = np.polyfit(t - t[0], v, 1)
    return float(np.ptp(v - (a * (t - t[0]) + b)))


def kick_verdict(t: np.ndarray, v: np.ndarray) -> KickVerdict:
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    T = KICK["TSTOP"]
    if t[-1] < T * (1 - 1e-9) or np.any(np.diff(t) <= 0):
        raise StabilityError(f"kick: saved time ends at {t[-1]:g} s, not {T:g} s, or is not increasing")
    mid = (t >= T / 3) & (t < 2 * T / 3)
    last = t >= 2 * T / 3
    if mid.sum() < 100 or last.sum() < 100:
        raise StabilityError("kick: too few time points in the windows")
    pm = _p2p_detrended(t[mid], v[mid])
    pl = _p2p_detrended(t[last], v[last])
    shift = float(np.median(v[last]) - v[0])          # v[0]: the operating point, before the kick
    if abs(shift) > RUNAWAY_V:
        return KickVerdict(False, pl / pm if pm > 0 else math.inf, pm, pl, shift)
    if pm < P2P_FLOOR_V and pl < P2P_FLOOR_V:
        return KickVerdict(True, 0.0, pm, pl, shift)
    growth = pl / pm if pm > 0 else math.inf
    return KickVerdict(growth < GROWTH_UNSTABLE, growth, pm, pl, shift)


# ------------------------------------------------------------------------------ decks
def _load(termination: str) -> tuple[str, str]:
    if termination == "open":
        return "* port open: nothing but the kick source", "nothing (port open)"
    if termination == "50ohm":
        return (f"CBLKL in nl {B._fmt(B.CBLK_F)}\nRLOAD nl 0 {B._fmt(RLOAD_OHM)}",
                f"{RLOAD_OHM:g} ohm through an ideal {B.CBLK_F:g} F DC block")
    raise StabilityError(f"unknown termination {termination!r}")


def render(bench: str, *, spec: dict, design: dict, corner: str, supply: str, netlist_path: Path,
           termination: str = "open") -> str:
    vals = B.common_values(spec=spec, design=design, corner=corner, supply=supply, netlist_path=netlist_path)
    if bench == "stab_ac":
        vals.update(NPD=str(AC["NPD"]), FSTART=B._fmt(AC["FSTART"]), FSTOP=B._fmt(AC["FSTOP"]),
                    RLOAD=B._fmt(RLOAD_OHM), WRDATA=ngspice.wrdata_lines("stab_ac.txt", ["v(in)"]).rstrip("\n"))
    elif bench == "stab_kick":
        load, text = _load(termination)
        k = KICK
        t2 = k["T1"] + k["TRISE"]
        vals.update(TERMINATION=termination, LOAD=load, LOAD_TEXT=text, IKICK=B._fmt(k["IKICK"]),
                    TKICK=B._fmt(k["TKICK"]), T1=B._fmt(k["T1"]), T2=B._fmt(t2),
                    T3=B._fmt(t2 + k["TKICK"]), T4=B._fmt(t2 + k["TKICK"] + k["TRISE"]),
                    TSTEP=B._fmt(k["TMAX"]), TSTOP=B._fmt(k["TSTOP"]), TMAX=B._fmt(k["TMAX"]),
                    WRDATA=ngspice.wrdata_lines("stab_kick.txt", ["v(in)"]).rstrip("\n"))
    else:
        raise StabilityError(f"unknown bench {bench!r}")
    return B._template((B.CASES / f"{bench}.spice").read_text(), vals, f"{bench}.spice")


def jobs_for(run_root: Path, *, spec, design, corner, supply, netlist_path, tag: str = "",
             terminations: tuple[str, ...] = TERMINATIONS) -> list[tuple]:
    """The AC run, then one kick per termination (verdicts() reads them in this order)."""
    kw = dict(spec=spec, design=design, corner=corner, supply=supply, netlist_path=netlist_path)
    jobs = [(render("stab_ac", **kw), run_root / f"{tag}stab_ac", "stab_ac", dict(expect_files=["stab_ac.txt"]))]
    for term in terminations:
        jobs.append((render("stab_kick", termination=term, **kw), run_root / f"{tag}stab_kick_{term}",
                     "stab_kick", dict(expect_files=["stab_kick.txt"])))
    return jobs


def verdicts(results: list, terminations: tuple[str, ...] = TERMINATIONS) -> dict:
    """{termination: {fit, kick, agree}} from the runs of jobs_for (in order)."""
    ac = results[0].wrdata("stab_ac.txt")
    f = np.real(ac.col("frequency"))
    z = ac.col("v(in)")
    fits = {"open": fit_verdict(f, z), "50ohm": fit_verdict(f, 1.0 / (z + RLOAD_OHM))}
    out = {}
    if len(results) != 1 + len(terminations):
        raise StabilityError(f"{len(results)} runs for {len(terminations)} terminations")
    for term, r in zip(terminations, results[1:]):
        tab = r.wrdata("stab_kick.txt")
        k = kick_verdict(tab.col("time"), np.real(tab.col("v(in)")))
        fv = fits[term]
        out[term] = dict(stable_fit=fv.stable, rhp_poles=fv.rhp, n_poles=fv.n_poles, fit_residual=fv.residual,
                         stable_kick=k.stable, kick_growth=k.growth, kick_shift_V=k.shift_V,
                         agree=fv.stable == k.stable)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", default="schematic", choices=sorted(B.NETLISTS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--supply", default="1.8")
    a = ap.parse_args(argv)
    spec, design = B.load_inputs()
    root = B.BUILD / B.CELL / "stability" / a.view / a.corner / a.supply
    jobs = jobs_for(root, spec=spec, design=design, corner=a.corner, supply=a.supply,
                    netlist_path=B.NETLISTS[a.view])
    res = ngspice.run_many(jobs, workers=min(3, len(__import__("os").sched_getaffinity(0))))
    out = verdicts(res)
    print(json.dumps(out, indent=1, default=float))
    return 0 if all(v["agree"] for v in out.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
