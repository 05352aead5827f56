"""Pole fit of a sampled frequency response by vector fitting (Gustavsen & Semlyen 1999).

f(s) ~ sum_n r_n / (s - a_n) + d + s h, fitted on the samples and their complex conjugates at -j w
(so the fitted set is conjugate-symmetric); poles are relocated by the usual sigma-function
iteration and are NOT flipped into the left half plane, so an unstable pole stays visible.
Frequencies are scaled by w_ref for conditioning.  Used on Zin (open port) and on 1/(Zin + 50).
"""
from __future__ import annotations

import numpy as np


def _start_poles(w: np.ndarray, n: int) -> np.ndarray:
    """Complex pairs spread log-uniformly over the band, weakly damped (the textbook start)."""
    beta = np.logspace(np.log10(w.min()), np.log10(w.max()), n // 2)
    p = np.concatenate([-beta / 100 + 1j * beta, -beta / 100 - 1j * beta])
    if n % 2:
        p = np.append(p, -np.sqrt(w.min() * w.max()))
    return p


def vector_fit(f_hz: np.ndarray, h: np.ndarray, n_poles: int = 16, n_iter: int = 30) -> dict:
    """-> dict(poles rad/s, residues, d, h, rel_err) of the fit of h(j 2 pi f)."""
    w = 2 * np.pi * np.asarray(f_hz, float)
    w_ref = np.sqrt(w.min() * w.max())
    s = np.concatenate([1j * w, -1j * w]) / w_ref
    hh = np.concatenate([h, np.conj(h)])
    wt = 1.0 / np.maximum(np.abs(hh), 1e-3 * np.median(np.abs(hh)))   # relative error weighting
    a = _start_poles(w / w_ref, n_poles)
    for _ in range(n_iter):
        phi = 1.0 / (s[:, None] - a[None, :])
        # unknowns: r (n), d, h1, sigma residues c (n): h*sigma = fit
        A = np.hstack([phi, np.ones((len(s), 1)), s[:, None], -hh[:, None] * phi]) * wt[:, None]
        x, *_ = np.linalg.lstsq(A, hh * wt, rcond=None)
        c = x[len(a) + 2:]
        a_new = np.linalg.eigvals(np.diag(a) - np.outer(np.ones(len(a)), c))
        a = a_new
    phi = 1.0 / (s[:, None] - a[None, :])
    A = np.hstack([phi, np.ones((len(s), 1)), s[:, None]]) * wt[:, None]
    x, *_ = np.linalg.lstsq(A, hh * wt, rcond=None)
    r, d, h1 = x[:len(a)], x[len(a)], x[len(a) + 1]
    fit = (phi @ r + d + s * h1)[:len(w)]
    rel = float(np.max(np.abs(fit - h) / np.maximum(np.abs(h), 1e-12)))
    return dict(poles=a * w_ref, residues=r * w_ref, d=d, h=h1 / w_ref, rel_err=rel)


def rhp_poles(fit: dict, f_max_hz: float, min_weight: float = 1e-3) -> list[complex]:
    """Poles with Re > 0 inside the fitted band whose residue matters: |r/p| over the scale of the data."""
    out = []
    p, r = fit["poles"], fit["residues"]
    scale = max(abs(fit["d"]), np.max(np.abs(r / p)))
    for pk, rk in zip(p, r):
        if pk.real > 0 and abs(pk) < 2 * np.pi * f_max_hz and abs(rk / pk) > min_weight * scale:
            out.append(complex(pk))
    return out
