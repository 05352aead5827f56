"""Shared helpers of the gyrator_core benches: reading Z from sweeps, the SRF pick, Fourier sums,
and the cross-check tolerances every figure is held to against its independent method.

The fixed-code benches that lived here (zin_ac, zin_vdrive, zin_tran, idd_op, run by
run_benches.py) are retired (issue 6): the redesigned core's figures come from the continuous-code
maps (maps.py, mapsolve.py), whose deck headers and bias emulation come from dut.py.
Users: maps.py (z_at, srf_refined_hz, leq_nH, the tolerances), input_level.py, mc.py, fit_k.py.
Unit tests: tests/test_bench_crosscheck.py (Leq, the SRF pick and its refinement).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import yaml

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import dut as _dut  # noqa: E402

CELL = "gyrator_core"
CASES = REPO / "tests" / "cases"
SPEC_YAML = REPO / "spec" / f"{CELL}.yaml"
DESIGN_YAML = REPO / "design" / f"{CELL}.yaml"
CBLK_F = 1e-6                  # ideal DC-block capacitor of the voltage-driven and transient benches
DFT_PPP = 256                  # uniform samples per period for the Fourier sums
SETTLE_TOL = 2e-3              # a settled transient: |Z(1st half) - Z(2nd half)| <= tol |Z|

# ---- cross-check tolerances: a figure against its independent method (mapsolve.CHECKS)
LEQ_REL_TOL = 0.02             # |Leq(method) - Leq| <= 2 % of Leq
SRF_REL_TOL = 0.02             # |SRF(method) - SRF| <= 2 % of SRF
IDD_REL_TOL = 0.02             # |Idd(method) - Idd| <= 2 % of Idd
# Rloss is near zero by design, so a relative rule would ask for no agreement at all near 0 and
# for an impossible one as it crosses 0: |dR| <= RLOSS_ABS_TOL_OHM + RLOSS_REL_TOL |Rloss|
RLOSS_ABS_TOL_OHM = 0.2
RLOSS_REL_TOL = 0.01

BenchError = _dut.DutError     # a bench could not be rendered or its output gives no figure (fail closed)


def load_yaml(path: Path) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BenchError(f"cannot read {path}: {e}") from e
    if not isinstance(data, dict):
        raise BenchError(f"{path}: not a mapping")
    return data


def load_inputs() -> tuple[dict, dict]:
    return load_yaml(SPEC_YAML), load_yaml(DESIGN_YAML)


def f0_hz(spec: dict) -> float:
    return float(spec["conditions"]["frequency_MHz"]) * 1e6


def _fmt(x: float) -> str:
    return f"{x:.12g}"


def z_at(f: np.ndarray, z: np.ndarray, f0: float) -> complex:
    """Z at f0: the sweep point when f0 is on the grid, else linear in log f (re and im apart)."""
    f = np.asarray(f, float)
    if not (np.all(np.diff(f) > 0)):
        raise BenchError("frequency axis is not increasing")
    if not (f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9)):
        raise BenchError(f"{f0:g} Hz is outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) <= 1e-9 * f0:
        return complex(z[k])
    lf = np.log(f)
    return complex(np.interp(math.log(f0), lf, z.real), np.interp(math.log(f0), lf, z.imag))


def srf_hz(f: np.ndarray, z: np.ndarray) -> float:
    """The HIGHEST frequency where Im Z crosses zero going DOWN (inductive -> capacitive).

    Interpolated linearly in log f between the two sweep points around the crossing.
    Raises BenchError when Im Z never goes from > 0 to <= 0 inside the sweep."""
    f = np.asarray(f, float)
    im = np.asarray(z).imag
    idx = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    if idx.size == 0:
        raise BenchError(f"Im Z has no inductive -> capacitive crossing in {f[0]:g}..{f[-1]:g} Hz "
                         "(no SRF inside the sweep)")
    i = int(idx[-1])
    x = im[i] / (im[i] - im[i + 1])
    return float(math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i]))))


def leq_nH(z: complex, f: float) -> float:
    return z.imag / (2 * math.pi * f) * 1e9


def srf_refined_hz(coarse: tuple[np.ndarray, np.ndarray], fine: tuple[np.ndarray, np.ndarray],
                   what: str) -> float:
    """The SRF from the refined sweep.  The highest downward crossing of the coarse sweep lies
    between two of its points (fa, fb); the refined sweep must cover [fa, fb] and have a downward
    crossing inside it (the highest one is taken).  Anything else fails closed."""
    fc, zc = coarse
    ff, zf = fine
    srf_hz(fc, zc)                                         # raises when the coarse sweep has none
    im = np.asarray(zc).imag
    i = int(np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0][-1])
    fa, fb = fc[i], fc[i + 1]
    if not (ff[0] <= fa * (1 + 1e-9) and ff[-1] >= fb * (1 - 1e-9)):
        raise BenchError(f"{what}: the refined sweep {ff[0]:g}..{ff[-1]:g} Hz does not cover the coarse "
                         f"crossing {fa:g}..{fb:g} Hz")
    imf = np.asarray(zf).imag
    down = np.nonzero((imf[:-1] > 0) & (imf[1:] <= 0))[0]
    inside = [k for k in down if ff[k + 1] >= fa * (1 - 1e-9) and ff[k] <= fb * (1 + 1e-9)]
    if not inside:
        raise BenchError(f"{what}: the refined sweep has no downward crossing of Im Z in {fa:g}..{fb:g} Hz")
    k = inside[-1]
    return srf_hz(ff[k:k + 2], zf[k:k + 2])


def fourier(t: np.ndarray, x: np.ndarray, f: float) -> complex:
    """Complex amplitude of x at f on a uniform grid of whole periods: x ~ Re(X e^{j w t})."""
    n = len(t)
    return complex(2.0 / n * np.sum(x * np.exp(-1j * 2 * np.pi * f * t)))


def whole_period_grid(t0: float, nper: int, T: float) -> np.ndarray:
    return t0 + np.arange(nper * DFT_PPP) * (T / DFT_PPP)
