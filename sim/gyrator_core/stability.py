"""Port stability of gyrator_core by two methods that must agree (the maps' check, maps.py).

1. Pole fit: the wideband Zin of a code point (tests/cases/map_zin_wide.spice, 10 kHz-10 GHz);
   AAA rational approximation (Nakatsukasa, Sete, Trefethen 2018; written here, no stability
   enforced: a fit that forces its poles into the left half-plane could never report an unstable
   port) of Z(s) gives the poles of the OPEN port, of 1/(Z(s) + RLOAD) those of the port INTO
   50 ohm.  A pole inside the trusted band with Re p > RHP_MARGIN |p| and a residue above the
   fit's noise is a right-half-plane pole (fit_verdict).
2. Transient kick: tests/cases/map_kick.spice kicks the port with a short current pulse, open and
   into 50 ohm (through an ideal DC block); the peak-to-peak of V(in) about its straight-line trend
   (quadratic) over the last third of the run against the middle third: GROWTH_UNSTABLE or more (the response
   does not decay) is unstable, and so is a port that ran away from its operating point
   (RUNAWAY_V); both windows below KICK_REL_FLOOR of the response's peak have decayed into the
   transient's own noise (kick_verdict).
maps.py evaluates both per termination; mapsolve's port_stable needs them to agree.  Limits by
count: points per decade, AAA support points, run length and step are fixed numbers.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

RLOAD_OHM = 50.0                                  # the terminated case: a 50 ohm port
AC = dict(NPD=30, FSTART=1e4, FSTOP=1e10)         # the pole fit's sweep (points per decade, Hz)
AAA_TOL = 1e-10                                   # relative fit residual that ends AAA
# ... on the voltage-driven bench's Zin where its pole fit is the second stability method (a wrapped
# view: maps.twin_verdicts, mc.twin_record).  Its port current is a branch current of an ngspice solve
# that the pw2dn junction models condition badly (maps.TWIN_SOLVER): measured on the sch_par maps (six
# conditions, 36 points, Sparse) AAA needed 17-36 support points at AAA_TOL against 15-17 on the
# current-driven sweep of the same points, i.e. the data's noise lies between 1e-10 and 1e-9 of its
# scale, and at AAA_TOL the fit placed a Froissart doublet (a "RHP" pole at 535 MHz, Re p / |p| 0.95,
# relative residue 1.1e-8, just above RESIDUE_FLOOR) where the current-driven fit had none; stopped
# at 1e-9 (16 support points) it has none.  Known answers (tests/test_stability_twin.py): the
# stand-in tanks with a mode just inside / just outside the right half-plane, with 1e-9 relative noise
# on Z, are read right at this tolerance
TWIN_AAA_TOL = 1e-9
AAA_MMAX = 80                                     # at most this many support points
TOL_ROUNDING = 1.000001                            # the residual re-evaluated outside AAA: rounding only
RHP_MARGIN = 1e-4                                 # Re p > RHP_MARGIN |p|: right half-plane
# poles are trusted inside [FSTART * EDGE, FSTOP / EDGE] only: near the ends of the sweep AAA places
# poles that fit the data's edge, not the circuit (seen: a 7.8 GHz "RHP" pole of the schematic into
# 50 ohm whose kick did not move at all)
EDGE = 3.0
RESIDUE_FLOOR = 1e-8                              # |residue| / (max|F| * |p|) below this: a spurious pole
KICK = dict(TSTOP=400e-9)     # the kick run's length (maps.KICK has the whole bench)
GROWTH_UNSTABLE = 0.5        # last-third p2p / middle-third p2p at or above this: not decaying
P2P_FLOOR_V = 1e-9           # a response below this in both windows has decayed to nothing
# a port that ends this far from its operating point ran away (latched to a rail, or a limit cycle
# about another level): the 1 fC kick itself moves a ~0.4 pF port by a few mV only
RUNAWAY_V = 0.05
KICK_REL_FLOOR = 1e-3        # a response 60 dB below its peak has decayed (maps' kick)
# digits of the wrdata tables the fit reads: AAA fits 7-digit data down to its rounding noise
# and then places spurious pole/zero pairs (seen on the maps' core: "RHP" poles with residues
# 1e-8..1e-6 of the data's scale and 80 support points); at 15 digits it stops at ~15 points
# with the circuit's own poles only
WRDATA_DIGITS = 15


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
        with np.errstate(divide="ignore", invalid="ignore"):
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
    poles: list = field(default_factory=list)     # (f Hz, Re p / |p|) of every pole kept (trusted band)


def fit_verdict(f_hz: np.ndarray, F: np.ndarray, tol: float = AAA_TOL) -> FitVerdict:
    """Right-half-plane poles of the rational fit of F over the band of f_hz (AAA stopped at `tol`)."""
    f_hz = np.asarray(f_hz, float)
    s = 2j * np.pi * f_hz
    sn = 2 * np.pi * 1e9                            # normalise s to Grad/s for conditioning
    z, fv, w = aaa(s / sn, F, tol=tol, mmax=AAA_MMAX)
    R = _eval(s / sn, z, fv, w)
    residual = float(np.max(np.abs(R - F)) / np.max(np.abs(F)))
    # AAA stops at `tol` or at its cap of support points; a fit that did not reach its tolerance
    # fitted noise (study E, analysis/redesign/e/STABILITY.md: on stable known-answer data with
    # 1e-8..1e-5 relative noise 35-100 % of such fits put a right-half-plane pole, 239 of 240 of them
    # at the cap): no verdict, never one either way
    if not residual <= tol * TOL_ROUNDING:
        raise StabilityError(f"AAA stopped at {len(z)} support points (cap {AAA_MMAX}) short of its "
                             f"tolerance {tol:g} (relative residual {residual:.2g}): the data carry noise "
                             f"above the tolerance; no verdict")
    poles, res = aaa_poles(z, fv, w)
    poles = poles * sn
    res = res * sn
    band = (np.abs(poles) >= 2 * np.pi * f_hz[0] * EDGE) & (np.abs(poles) <= 2 * np.pi * f_hz[-1] / EDGE)
    real = np.abs(res) >= RESIDUE_FLOOR * np.max(np.abs(F)) * np.abs(poles)
    keep = band & real
    # a conjugate pair is one mode: keep the pole with Im p >= 0 (real poles have Im p = 0)
    kept = [(float(abs(p) / (2 * np.pi)), float(p.real / abs(p))) for p in poles[keep] if p.imag >= -1e-9 * abs(p)]
    rhp = [(f, x) for f, x in kept if x > RHP_MARGIN]
    return FitVerdict(stable=not rhp, rhp=rhp, n_poles=int(keep.sum()), residual=residual, poles=sorted(kept))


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
    """Peak-to-peak about the window's quadratic trend: a node relaxing slowly (a real pole far
    below 1 / the window, e.g. the port's DC loop at ~80 kHz against a 200 ns window) is a drift,
    not a growing oscillation; its curvature left a straight-line detrend at 0.63 of itself per
    third of the run on the maps' core (tt 1.62 V, 40 nH), read as "not decaying" while the pole
    fit had it stable.  A slow real right-half-plane pole is the pole fit's to find (its sweep
    starts at 10 kHz)."""
    x = t - t[0]
    return float(np.ptp(v - np.polyval(np.polyfit(x, v, 2), x)))


def kick_verdict(t: np.ndarray, v: np.ndarray, tstop: float | None = None,
                 rel_floor: float | None = None) -> KickVerdict:
    """The kick's verdict over a run of `tstop` s (default KICK["TSTOP"]): thirds of the run.
    rel_floor: both windows below this share of the response's peak |v - v(0)| (and below
    P2P_FLOOR_V otherwise) count as decayed: the transient's own tolerance noise (reltol x V
    + vntol, ~1e-8 V about a 1 V node) stops the decay there and would read as "not decaying"."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    T = KICK["TSTOP"] if tstop is None else float(tstop)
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
    floor = P2P_FLOOR_V if rel_floor is None else max(P2P_FLOOR_V, rel_floor * float(np.max(np.abs(v - v[0]))))
    if pm < floor and pl < floor:
        return KickVerdict(True, 0.0, pm, pl, shift)
    growth = pl / pm if pm > 0 else math.inf
    return KickVerdict(growth < GROWTH_UNSTABLE, growth, pm, pl, shift)


# ------------------------------------------------------------------------------ the finer method
# Where the pole fit and the kick part (sim/gyrator_core/mc.py: the seed is undecided), each suspect
# pole gets a dense AC sweep of FINE["NPTS"] linear points over f_s (1 -+ FINE["HALF_WIDTH"]), and the
# AAA fit runs again on the wide sweep and the dense windows together (fine_verdict: the same
# fit_verdict, no stability enforced, the same RHP_MARGIN).  The suspects: the fit's right-half-plane
# poles, else its least damped pole; and the kick's ringing frequency when the kick did not decay
# (suspect_freqs).  Chosen over a longer kick on known-answer tanks with a pole just inside / just
# outside the right half-plane (tests/test_stability_fine.py; analysis/attempts/mc_yield.md, 40
# verdicts: dense fit 0 wrong, the 400 ns kick 11, a 4 us kick 8): a kick of length T reads any mode
# with 3 ln(1 / GROWTH_UNSTABLE) / T > -Re p > 0 as "not decaying" and misses a growing one with
# Re p T / 3 << 1 (to read a 17 MHz mode at Re p / |p| = -0.03 as decaying T must exceed 0.65 us, at
# -0.003 6.5 us: 1.6-16 x the kick's run), where the dense fit reads the sign of the pole at the
# fit's own RHP_MARGIN at the cost of a few hundred AC points.
FINE = dict(NPTS=201, HALF_WIDTH=0.25, MAX_WINDOWS=3)


def suspect_freqs(fit: "FitVerdict | None", ring: float | None = None) -> list[float]:
    """Frequencies (Hz) the dense sweep goes to, most suspect first: the fit's right-half-plane poles
    (or, with none, its least damped pole), then the kick's ringing frequency `ring` (None: the kick
    decayed or gave no frequency); windows that overlap are merged (windows)."""
    out: list[float] = []
    if fit is not None:
        out += [f for f, _ in sorted(fit.rhp, key=lambda p: -p[1])]
        if not fit.rhp and fit.poles:
            out.append(max(fit.poles, key=lambda p: p[1])[0])
    if ring is not None and math.isfinite(ring) and ring > 0:
        out.append(float(ring))
    return [w[2] for w in windows(out)]


def windows(freqs: list[float]) -> list[tuple[float, float, float]]:
    """[(f1, f2, centre)] of the dense sweeps around `freqs` (order kept, at most FINE["MAX_WINDOWS"]);
    a frequency inside an earlier window adds none."""
    h = FINE["HALF_WIDTH"]
    out: list[tuple[float, float, float]] = []
    for f in freqs:
        if any(a <= f <= b for a, b, _ in out):
            continue
        out.append((f * (1 - h), f * (1 + h), f))
        if len(out) == FINE["MAX_WINDOWS"]:
            break
    return out


def fine_verdict(f: np.ndarray, F: np.ndarray, fd: np.ndarray, Fd: np.ndarray) -> FitVerdict:
    """fit_verdict on the wide sweep (f, F) and the dense windows (fd, Fd) together: every frequency
    once (a dense point on a wide one keeps the wide one), sorted.  Raises StabilityError when there
    is no dense point (the finer method did not run) or the fit does not converge (fail closed)."""
    f, F, fd, Fd = (np.asarray(x) for x in (f, F, fd, Fd))
    if fd.size == 0:
        raise StabilityError("finer method: no dense AC point")
    new = ~np.isin(fd, f)
    fu = np.concatenate([np.asarray(f, float), np.asarray(fd[new], float)])
    Fu = np.concatenate([F, Fd[new]])
    k = np.argsort(fu)
    return fit_verdict(fu[k], Fu[k])


def ring_hz(t: np.ndarray, v: np.ndarray, tstop: float | None = None) -> float | None:
    """The kick's ringing frequency over the last third of its run: V(in) about its quadratic trend,
    (sign changes - 1) / 2 over the time between the first and the last (each interpolated); None
    with fewer than 3 sign changes or a residue below P2P_FLOOR_V (no ringing)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    T = KICK["TSTOP"] if tstop is None else float(tstop)
    last = t >= 2 * T / 3
    if last.sum() < 100:
        return None
    x = t[last] - t[last][0]
    r = v[last] - np.polyval(np.polyfit(x, v[last], 2), x)
    if np.ptp(r) < P2P_FLOOR_V:
        return None
    k = np.nonzero(np.diff(np.signbit(r)))[0]
    if len(k) < 3:
        return None
    tz = x[k] - r[k] * (x[k + 1] - x[k]) / (r[k + 1] - r[k])
    return float((len(k) - 1) / 2 / (tz[-1] - tz[0]))
