"""Study E: read fine.py's ac / tran outputs (exploration only).

    PYTHONPATH=<variant repo>:. .venv/bin/python analysis/redesign/e/ana.py DIR [--what ac|tran]

ac: the current-driven Z (open), Z||50 (current-driven into 50 ohm) and the voltage-driven Z at the
same frequencies; their relative differences (the data's noise); the AAA pole fits (stability.py's
fit_verdict) of each at AAA_TOL and TWIN_AAA_TOL, on the maps' grid and on the dense sweep; every
kept pole with its relative residue.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "sim" / "gyrator_core"))
import stability as S  # noqa: E402
from pgflow.ngspice import read_wrdata  # noqa: E402


def load(d: Path, name: str):
    t = read_wrdata(d / name)
    f = np.real(t.col("frequency"))
    if "i(vsns)" in t.names:
        return f, t.col("v(in)") / t.col("i(vsns)"), t
    return f, t.col("v(in)"), t


def poles_full(f, F, tol):
    """fit_verdict plus every pole (both half-planes, in band) with its relative residue."""
    s = 2j * np.pi * f
    sn = 2 * np.pi * 1e9
    z, fv, w = S.aaa(s / sn, F, tol=tol)
    p, r = S.aaa_poles(z, fv, w)
    p, r = p * sn, r * sn
    rel = np.abs(r) / (np.max(np.abs(F)) * np.abs(p))
    band = (np.abs(p) >= 2 * np.pi * f[0] * S.EDGE) & (np.abs(p) <= 2 * np.pi * f[-1] / S.EDGE)
    out = []
    for pi, ri, bi in zip(p, rel, band):
        if pi.imag < -1e-9 * abs(pi):
            continue
        out.append(dict(f_MHz=abs(pi) / 2 / np.pi / 1e6, zeta=pi.real / abs(pi), rel_res=float(ri), in_band=bool(bi),
                        kept=bool(bi and ri >= S.RESIDUE_FLOOR)))
    return len(z), sorted(out, key=lambda x: x["f_MHz"])


def show(label, f, F, tol):
    try:
        v = S.fit_verdict(f, F, tol=tol)
    except S.StabilityError as e:
        print(f"  {label}: fit error {e}")
        return None
    m, ps = poles_full(f, F, tol)
    print(f"  {label} tol {tol:g}: support {m}, residual {v.residual:.2e}, stable {v.stable}, rhp "
          + ", ".join(f"{a / 1e6:.1f} MHz {b:+.4f}" for a, b in v.rhp))
    for q in ps:
        if q["in_band"] and (q["zeta"] > -0.3 or q["kept"]):
            print(f"      pole {q['f_MHz']:9.3f} MHz zeta {q['zeta']:+.5f} rel.res {q['rel_res']:.2e}"
                  f" {'kept' if q['kept'] else 'dropped'}")
    return dict(support=m, residual=v.residual, stable=v.stable, rhp=v.rhp, poles=ps)


def ac(d: Path, dense: bool = False):
    fo, zo, _ = load(d, "zo.txt")
    f5, z5, _ = load(d, "z50.txt")
    fv, zv, _ = load(d, "zv.txt")
    fod, zod, _ = load(d, "zod.txt")
    f5d, z5d, _ = load(d, "z50d.txt")
    fvd, zvd, _ = load(d, "zvd.txt")
    # Z||50 from the open Z, against the measured one
    z5c = zo * 50 / (zo + 50)
    print(f"== {d}")
    print(f"  |zv/zo - 1|: median {np.median(np.abs(zv / zo - 1)):.2e} max {np.max(np.abs(zv / zo - 1)):.2e}"
          f" at {fo[np.argmax(np.abs(zv / zo - 1))] / 1e6:.2f} MHz")
    print(f"  |z50 / (zo||50) - 1|: median {np.median(np.abs(z5 / z5c - 1)):.2e} max {np.max(np.abs(z5 / z5c - 1)):.2e}")
    print(f"  dense: |zvd/zod - 1| median {np.median(np.abs(zvd / zod - 1)):.2e} max {np.max(np.abs(zvd / zod - 1)):.2e}"
          f" at {fod[np.argmax(np.abs(zvd / zod - 1))] / 1e6:.2f} MHz")
    res = {}
    for lab, f, F in (("open Z (current)", fo, zo), ("open Z (voltage)", fv, zv),
                      ("50: 1/(Z+50) from current Z", fo, 1 / (zo + 50)),
                      ("50: 1/(Z+50) from voltage Z", fv, 1 / (zv + 50)),
                      ("50: Z||50 measured", f5, z5)):
        for tol in (S.AAA_TOL, S.TWIN_AAA_TOL):
            res[f"{lab} {tol:g}"] = show(lab, f, F, tol)
    for lab, f, F in () if not dense else (("DENSE open Z (current)", fod, zod), ("DENSE open Z (voltage)", fvd, zvd),
                      ("DENSE Z||50 measured", f5d, z5d)):
        for tol in (S.AAA_TOL, S.TWIN_AAA_TOL):
            res[f"{lab} {tol:g}"] = show(lab, f, F, tol)
    (d / "ana_ac.json").write_text(json.dumps(res, indent=1, default=float))


# ------------------------------------------------------------------------------ transient
def matrix_pencil(y: np.ndarray, dt: float, order: int, L: int | None = None):
    """Modes (s = sigma + j omega, amplitude) of y[k] = sum a_i exp(s_i k dt) (Hua & Sarkar)."""
    N = len(y)
    L = L or N // 3
    Y = np.array([y[i:i + L + 1] for i in range(N - L)])
    U, sv, Vh = np.linalg.svd(Y, full_matrices=False)
    V = Vh[:order].conj().T
    V1, V2 = V[:-1], V[1:]
    z = np.linalg.eigvals(np.linalg.pinv(V1) @ V2)
    s = np.log(z.astype(complex)) / dt
    Z = np.vander(z, N, increasing=True).T
    a = np.linalg.lstsq(Z, y.astype(complex), rcond=None)[0]
    return s, a, sv


def tran_one(t, v, t0, dt=0.2e-9, order=24, tail=(30e-9, None), label=""):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    vop = float(np.median(v[t < t0 * 0.9]))
    x = v - vop
    T = t[-1]
    t1 = tail[0]
    t2 = tail[1] or T
    tu = np.arange(t1, t2, dt)
    xu = np.interp(tu, t, x)
    # envelope per window (p2p about a quadratic trend)
    nw = 8
    edges = np.linspace(t1, t2, nw + 1)
    p2p = []
    for a, b in zip(edges, edges[1:]):
        m = (tu >= a) & (tu < b)
        xx = tu[m] - a
        r = xu[m] - np.polyval(np.polyfit(xx, xu[m], 2), xx)
        p2p.append(float(np.ptp(r)))
    mids = (edges[:-1] + edges[1:]) / 2
    ok = np.array(p2p) > 0
    slope = float(np.polyfit(mids[ok], np.log(np.array(p2p)[ok]), 1)[0]) if ok.sum() > 2 else float("nan")
    s, amp, sv = matrix_pencil(xu - np.polyval(np.polyfit(tu - t1, xu, 1), tu - t1), dt, order)
    modes = []
    for si, ai in zip(s, amp):
        if si.imag < 0:
            continue
        f = abs(si) / 2 / np.pi
        modes.append(dict(f_MHz=float(f / 1e6), zeta=float(si.real / abs(si)) if abs(si) else 0.0,
                          sigma_per_us=float(si.real * 1e-6), amp=float(abs(ai))))
    modes.sort(key=lambda m: -m["amp"])
    print(f"  {label}: op {vop:.6f} V, peak |dv| {np.max(np.abs(x)):.3e} V, shift at end {x[-1]:+.2e} V")
    print("    p2p per window (" + f"{(edges[1] - edges[0]) * 1e9:.0f} ns): " + " ".join(f"{p:.2e}" for p in p2p)
          + f"; envelope slope {slope * 1e-6:+.4f} /us")
    for m in modes[:8]:
        print(f"    mode {m['f_MHz']:9.3f} MHz zeta {m['zeta']:+.5f} sigma {m['sigma_per_us']:+.4f} /us amp {m['amp']:.2e}")
    return dict(vop=vop, peak=float(np.max(np.abs(x))), shift=float(x[-1]), p2p=p2p, slope_per_us=slope * 1e-6, modes=modes)


def tran(d: Path, dt=0.2e-9, order=24, t0=10e-9):
    out = {}
    print(f"== {d}")
    for name, lab in (("ko.txt", "open"), ("kl.txt", "50 ohm")):
        tb = read_wrdata(d / name)
        out[lab] = tran_one(np.real(tb.col("time")), np.real(tb.col("v(in)")), t0, dt=dt, order=order, label=lab)
    (d / "ana_tran.json").write_text(json.dumps(out, indent=1))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("dir")
    ap.add_argument("--what", default="ac")
    ap.add_argument("--dense", action="store_true")
    a = ap.parse_args()
    if a.what == "ac":
        ac(Path(a.dir), a.dense)
    else:
        tran(Path(a.dir))


if __name__ == "__main__":
    main()
