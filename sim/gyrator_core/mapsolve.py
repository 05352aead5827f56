"""The map solver of the continuous-code maps (sim/gyrator_core/maps.py): pure Python, no ngspice
(the cross-check tolerances are benches.py's, shared with the other benches).

The method (analysis/redesign/b/README.md, study B), per condition and band:
  lines      a map trim x C1 x C2 of Zin at f0 gives, per (trim, C1), a line along C2 of
             Rloss(C2) and Leq(C2);
  span       on a line: the C2 where Rloss crosses -R, 0, +R (R = the spec's Rloss tuning limit,
             linear interpolation along C2) and Leq there; the signed Leq slope over the span
             s = (L(+R) - L(-R)) / L(0)                                   (line_figures)
  trim line  per C1, the trim where s crosses 0 (Leq flat over the span), linear between grid
             trims; several roots: the one with the smallest Leq change      (solve_band)
  C1         for a target Leq at Rloss 0, linear in C1 along the trim line   (target_point)
  choice     per target, the first band (40 nH prefers the last band: more port current, lower
             Leq) that reaches it, else the nearest Leq on any line          (choose_points)
  margin     the smallest trim (raised from the flat one in steps) whose min Re Zin over the
             margin band is >= MARGIN_MIN_RE_OHM at Rloss 0 and +R: Zin + 50 positive real
             (50-ohm stable with a stable open port); linear between steps   (margin_trim)
  C2 range   on the dense C2 line of the final code (the C2-invariance bench): the span
             clipped to the C2 range, the Leq change over it, the lowest and highest Rloss
             reachable inside the range                                      (invariance)
Figures per condition from the per-target results (condition_figures; definitions there) and
their second-method twins, compared by crosscheck() with the tolerances below.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benches import (IDD_REL_TOL, LEQ_REL_TOL, RLOSS_ABS_TOL_OHM, RLOSS_REL_TOL,  # noqa: E402
                     SRF_REL_TOL)

# ---- the 50-ohm margin (study B): Re Zin + 50 >= 10 ohm at every frequency of the margin band
MARGIN_MIN_RE_OHM = -50.0 + 10.0


# ------------------------------------------------------------------------------ one line
def crossing(x, r, leq, target: float):
    """First x (C2, in increasing order) where r crosses `target` (either direction), with leq
    there, linear between samples; None if r never reaches it."""
    for i in range(len(x) - 1):
        a, b = r[i] - target, r[i + 1] - target
        if a == 0 or a * b < 0:
            t = a / (a - b)
            return x[i] + t * (x[i + 1] - x[i]), leq[i] + t * (leq[i + 1] - leq[i])
    return None


def line_figures(c2, r, leq, span: float) -> dict | None:
    """Crossings of Rloss = -span, 0, +span along C2, Leq there and the signed slope; None if one
    of them is not on the line."""
    lo, z, hi = (crossing(c2, r, leq, t) for t in (-span, 0.0, span))
    if not (lo and z and hi):
        return None
    return dict(c2_lo=lo[0], c2_0=z[0], c2_hi=hi[0], l_lo=lo[1], l0=z[1], l_hi=hi[1],
                slope=(hi[1] - lo[1]) / z[1])


def lines_of(arr: np.ndarray, trim: float, c1: float) -> tuple:
    """(c2, rloss, leq) of the map rows (trim, c1, c2, rloss, leq) at one trim and C1, C2 sorted."""
    sel = arr[(arr[:, 0] == trim) & (arr[:, 1] == c1)]
    sel = sel[np.argsort(sel[:, 2])]
    return sel[:, 2], sel[:, 3], sel[:, 4]


# ------------------------------------------------------------------------------ the trim line
def solve_band(arr: np.ndarray, trims, c1s, span: float) -> dict:
    """{C1: flat point} per C1 of the map: the trim where the Leq slope over the span is 0."""
    per_c1 = {}
    for c1 in c1s:
        figs = [(t, line_figures(*lines_of(arr, t, c1), span)) for t in trims]
        roots = []
        for (t0, f0), (t1, f1) in zip(figs, figs[1:]):
            if f0 and f1 and f0["slope"] * f1["slope"] <= 0 and f0["slope"] != f1["slope"]:
                u = f0["slope"] / (f0["slope"] - f1["slope"])
                roots.append(dict(trim=t0 + u * (t1 - t0),
                                  **{k: f0[k] + u * (f1[k] - f0[k]) for k in f0 if k != "slope"}))
        if roots:
            per_c1[c1] = min(roots, key=lambda q: abs(q["l_hi"] - q["l_lo"]) / q["l0"])
    return per_c1


def lines_at_trim(arr: np.ndarray, trim: float, c1s, span: float) -> dict:
    """{C1: line figures} of a C1 x C2 map at one trim (lines without the full span left out)."""
    out = {}
    for c1 in c1s:
        f = line_figures(*lines_of(arr, trim, c1), span)
        if f:
            out[c1] = dict(trim=trim, **{k: v for k, v in f.items() if k != "slope"})
    return out


def target_point(per_c1: dict, l_target: float) -> dict | None:
    """C1 (and every other figure of the line, linearly) where Leq at Rloss 0 equals the target;
    None if no pair of neighbouring C1 brackets it."""
    c1s = sorted(per_c1)
    for a, b in zip(c1s, c1s[1:]):
        la, lb = per_c1[a]["l0"], per_c1[b]["l0"]
        if (la - l_target) * (lb - l_target) <= 0 and la != lb:
            u = (l_target - la) / (lb - la)
            q = {k: per_c1[a][k] + u * (per_c1[b][k] - per_c1[a][k]) for k in per_c1[a]}
            q["c1"] = a + u * (b - a)
            return q
    return None


def nearest_point(per_c1: dict, l_target: float) -> dict | None:
    """The line whose Leq at Rloss 0 is nearest the target (a miss: the nearest reachable)."""
    if not per_c1:
        return None
    c1 = min(per_c1, key=lambda c: abs(per_c1[c]["l0"] - l_target))
    return dict(per_c1[c1], c1=c1)


def band_order(target: float, targets, bands) -> list:
    """The smallest target prefers the last band (the band with more port current: lower Leq)."""
    return list(reversed(bands)) if target <= min(targets) else list(bands)


def choose_points(solved: dict, targets, bands) -> dict:
    """{target: point}: the first band (band_order) that reaches it on its flat-trim line,
    else the nearest Leq over every band's lines, marked reached=False; None when no line."""
    out = {}
    for tgt in targets:
        for band in band_order(tgt, targets, bands):
            q = target_point(solved.get(band) or {}, tgt)
            if q is not None:
                out[tgt] = dict(band=band, reached=True, **q)
                break
        else:
            near = [(abs(v["l0"] - tgt), band, c1) for band in bands for c1, v in (solved.get(band) or {}).items()]
            if not near:
                out[tgt] = None
                continue
            _, band, c1 = min(near)
            out[tgt] = dict(band=band, reached=False, c1=c1, **{k: v for k, v in solved[band][c1].items()})
    return out


# ------------------------------------------------------------------------------ the margin trim
def margin_trim(trims, worst_min_re, limit: float = MARGIN_MIN_RE_OHM) -> float | None:
    """The first trim of the (increasing) scan whose worst min Re Zin is >= limit, linear between
    that step and the one before; None when no step reaches it."""
    for i, w in enumerate(worst_min_re):
        if w >= limit:
            if i == 0:
                return float(trims[0])
            w0 = worst_min_re[i - 1]
            u = (limit - w0) / (w - w0)
            return float(trims[i - 1] + u * (trims[i] - trims[i - 1]))
    return None


# ------------------------------------------------------------------------------ C2 invariance
def _span_end(c2, r, leq, target: float):
    """The crossing of Rloss = target, or (clipped) the end of the line nearest to it."""
    x = crossing(c2, r, leq, target)
    if x is not None:
        return (*x, True)
    i = int(np.argmin(np.abs(np.asarray(r) - target)))
    return float(c2[i]), float(leq[i]), False


def invariance(c2, r, leq, span: float) -> dict:
    """Figures of the dense C2 line of a final code, over the C2 range the line covers:
    the -span / 0 / +span crossings (an end clipped to the range when Rloss does not reach it),
    the Leq change over the span (every sample inside it and the two ends) in % of Leq(0),
    the lowest / highest Rloss on the line and the C2 there, the Leq change over the whole line."""
    c2, r, leq = (np.asarray(a, float) for a in (c2, r, leq))
    order = np.argsort(c2)
    c2, r, leq = c2[order], r[order], leq[order]
    z = crossing(c2, r, leq, 0.0)
    lo = _span_end(c2, r, leq, -span)
    hi = _span_end(c2, r, leq, +span)
    out = dict(c2_lo=lo[0], l_lo=lo[1], lo_reached=lo[2], c2_hi=hi[0], l_hi=hi[1], hi_reached=hi[2],
               c2_0=None, l0=None, shift_pct=None)
    i_min, i_max = int(np.argmin(r)), int(np.argmax(r))
    out.update(r_min=float(r[i_min]), c2_at_r_min=float(c2[i_min]), r_max=float(r[i_max]),
               c2_at_r_max=float(c2[i_max]),
               leq_range_change_pct=float((leq.max() - leq.min()) / np.median(np.abs(leq)) * 100))
    if z is None:
        return out
    out.update(c2_0=z[0], l0=z[1])
    a, b = sorted((lo[0], hi[0]))
    inside = leq[(c2 > a) & (c2 < b)]
    ls = np.concatenate([inside, [lo[1], hi[1], z[1]]])
    out["shift_pct"] = float((ls.max() - ls.min()) / z[1] * 100)
    return out


# ------------------------------------------------------------------------------ figures
#: figure keys per condition (figures.json schematic/<corner>/<supply>) and their second method
FIGURES = ("leq_min_nH", "leq_max_nH", "rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct",
           "srf_GHz", "idd_mA", "port_stable")
SECOND = {"leq_min_nH": "leq_min_nH_vdrive", "leq_max_nH": "leq_max_nH_vdrive",
          "rloss_low_ohm": "rloss_low_ohm_vdrive", "rloss_high_ohm": "rloss_high_ohm_vdrive",
          "leq_shift_c2_pct": "leq_shift_c2_pct_vdrive", "srf_GHz": "srf_GHz_vdrive",
          "idd_mA": "idd_mA_kick", "port_stable": "port_stable_kick"}
ALL_FIGURES = FIGURES + tuple(SECOND.values()) + ("port_stable_fit",)


def _max(xs):
    xs = [x for x in xs if x is not None]
    return max(xs) if xs else None


def _min(xs):
    xs = [x for x in xs if x is not None]
    return min(xs) if xs else None


def condition_figures(pts: dict, targets) -> dict:
    """The figures of one condition from its per-target results.

    pts: {target: {"inv": invariance(), "check": {"0": c, "hi": c}, "vdrive": {...}}} where each
    check c has leq_nH, rloss_ohm, srf_hz, srf_hz_vdrive, idd_mA, idd_mA_kick and the four
    stability verdicts (fit_open, fit_50, kick_open, kick_50: True = stable), and vdrive has
    {"lo", "m", "0", "p", "hi", "r_min", "r_max": {"leq_nH", "rloss_ohm"}} at the span's C2 points
    and the C2 of the lowest / highest Rloss.  A target without a point is None.

      leq_min_nH      Leq at Rloss 0 at the smallest target (reached, else the nearest reached)
      leq_max_nH      the same at the largest target
      rloss_low_ohm   the worst (HIGHEST) over the targets of the lowest Rloss inside the C2 range
      rloss_high_ohm  the worst (LOWEST) over the targets of the highest Rloss inside the C2 range
      leq_shift_c2_pct  the largest over the targets of the Leq change across the span
      srf_GHz         at the largest target: the lower of Rloss 0 and +span
      idd_mA          the largest over the codes used (every target's band / trim), every branch
      port_stable     every checked point (Rloss 0 and +span of each target) stable open and
                      into 50 ohm by BOTH methods (the fit and the kick; they must agree)
    """
    lo_t, hi_t = min(targets), max(targets)
    got = {t: p for t, p in pts.items() if p}
    out: dict = {k: None for k in ALL_FIGURES}

    def at(t, fn):
        p = got.get(t)
        try:
            return fn(p) if p else None
        except (KeyError, TypeError):
            return None

    out["leq_min_nH"] = at(lo_t, lambda p: p["inv"]["l0"])
    out["leq_max_nH"] = at(hi_t, lambda p: p["inv"]["l0"])
    out["leq_min_nH_vdrive"] = at(lo_t, lambda p: p["vdrive"]["0"]["leq_nH"])
    out["leq_max_nH_vdrive"] = at(hi_t, lambda p: p["vdrive"]["0"]["leq_nH"])
    full = len(got) == len(targets)
    if full:
        out["rloss_low_ohm"] = _max([p["inv"]["r_min"] for p in got.values()])
        out["rloss_high_ohm"] = _min([p["inv"]["r_max"] for p in got.values()])
        out["rloss_low_ohm_vdrive"] = _max([at(t, lambda p: p["vdrive"]["r_min"]["rloss_ohm"]) for t in got])
        out["rloss_high_ohm_vdrive"] = _min([at(t, lambda p: p["vdrive"]["r_max"]["rloss_ohm"]) for t in got])
        shifts = [p["inv"]["shift_pct"] for p in got.values()]
        out["leq_shift_c2_pct"] = None if None in shifts else max(shifts)
        vs = [at(t, lambda p: vdrive_shift_pct(p["vdrive"])) for t in got]
        out["leq_shift_c2_pct_vdrive"] = None if None in vs else max(vs)
        idd = [at(t, lambda p: max(c["idd_mA"] for c in p["check"].values())) for t in got]
        out["idd_mA"] = None if None in idd else max(idd)
        idk = [at(t, lambda p: max(c["idd_mA_kick"] for c in p["check"].values())) for t in got]
        out["idd_mA_kick"] = None if None in idk else max(idk)
        ver = [at(t, lambda p: [(c["fit_open"], c["fit_50"], c["kick_open"], c["kick_50"])
                                for c in p["check"].values()]) for t in got]
        flat = [x for v in ver if v for x in v]
        if None not in ver and all(ver) and all(y is not None for x in flat for y in x):
            out["port_stable_fit"] = all(a and b for a, b, _, _ in flat)
            out["port_stable_kick"] = all(c and d for _, _, c, d in flat)
            out["port_stable"] = out["port_stable_fit"] and out["port_stable_kick"] and all(
                a == c and b == d for a, b, c, d in flat)
    srf = at(hi_t, lambda p: [p["check"][k]["srf_hz"] for k in ("0", "hi")])
    srv = at(hi_t, lambda p: [p["check"][k]["srf_hz_vdrive"] for k in ("0", "hi")])
    out["srf_GHz"] = None if not srf or None in srf else min(srf) / 1e9
    out["srf_GHz_vdrive"] = None if not srv or None in srv else min(srv) / 1e9
    return out


SPAN_KEYS = ("lo", "m", "0", "p", "hi")


def vdrive_shift_pct(vd: dict) -> float:
    """Leq change over the span from the voltage-driven points at Rloss -R, -R/2, 0, +R/2, +R."""
    ls = [vd[k]["leq_nH"] for k in SPAN_KEYS]
    return (max(ls) - min(ls)) / vd["0"]["leq_nH"] * 100


# ------------------------------------------------------------------------------ cross-check
@dataclass(frozen=True)
class Check:
    main: str
    second: str
    rule: str            # rel | abs_rel | same
    abs_tol: float = 0.0
    rel_tol: float = 0.0


#: |second - main| <= abs_tol + rel_tol |main| (rule abs_rel), <= rel_tol |main| (rel), equal (same).
#: Leq, SRF, Idd 2 % (as the fixed-code benches); Rloss 0.2 ohm + 1 % (it sits near 0 by design);
#: the Leq change 0.3 %-points + 5 % of itself (the voltage-driven twin samples the span at five
#: points, the current-driven line densely): each catches a factor 2, a swapped sign, min for max.
CHECKS = (
    Check("leq_min_nH", "leq_min_nH_vdrive", "rel", rel_tol=LEQ_REL_TOL),
    Check("leq_max_nH", "leq_max_nH_vdrive", "rel", rel_tol=LEQ_REL_TOL),
    Check("rloss_low_ohm", "rloss_low_ohm_vdrive", "abs_rel", abs_tol=RLOSS_ABS_TOL_OHM, rel_tol=RLOSS_REL_TOL),
    Check("rloss_high_ohm", "rloss_high_ohm_vdrive", "abs_rel", abs_tol=RLOSS_ABS_TOL_OHM, rel_tol=RLOSS_REL_TOL),
    Check("leq_shift_c2_pct", "leq_shift_c2_pct_vdrive", "abs_rel", abs_tol=0.3, rel_tol=0.05),
    Check("srf_GHz", "srf_GHz_vdrive", "rel", rel_tol=SRF_REL_TOL),
    Check("idd_mA", "idd_mA_kick", "rel", rel_tol=IDD_REL_TOL),
    Check("port_stable_fit", "port_stable_kick", "same"),
)


#: the same rules at one code point (tests/test_bench_crosscheck.py): the current-driven Zin at f0
#: against the voltage-driven one, the wideband sweep's SRF against the voltage-driven one, Idd at
#: the op against the kick's settled supply current
POINT_CHECKS = (
    Check("leq_nH", "leq_nH_vdrive", "rel", rel_tol=LEQ_REL_TOL),
    Check("rloss_ohm", "rloss_ohm_vdrive", "abs_rel", abs_tol=RLOSS_ABS_TOL_OHM, rel_tol=RLOSS_REL_TOL),
    Check("srf_GHz", "srf_GHz_vdrive", "rel", rel_tol=SRF_REL_TOL),
    Check("idd_mA", "idd_mA_kick", "rel", rel_tol=IDD_REL_TOL),
)


def deviation(c: Check, figs: dict) -> tuple[float, float]:
    """(deviation, limit) of one check; same-rule: (0 or 1, 0)."""
    a, b = figs[c.main], figs[c.second]
    if c.rule == "same":
        return (0.0 if a is b or a == b else 1.0), 0.0
    d = abs(b - a)
    if c.rule == "rel":
        return (d / abs(a) if a != 0 else math.inf), c.rel_tol
    if c.rule == "abs_rel":
        return d, c.abs_tol + c.rel_tol * abs(a)
    raise ValueError(f"unknown rule {c.rule!r}")


def crosscheck(figs: dict, checks: tuple = CHECKS) -> list[str]:
    """Failures: a figure or its twin missing / not finite, or a deviation past its limit."""
    out = []
    for c in checks:
        vals = [figs.get(c.main), figs.get(c.second)]
        if any(v is None or (isinstance(v, float) and not math.isfinite(v)) for v in vals):
            out.append(f"{c.main}: missing or non-finite ({c.main} = {vals[0]}, {c.second} = {vals[1]})")
            continue
        dev, lim = deviation(c, figs)
        if not dev <= lim:
            out.append(f"{c.main}: {c.second} = {vals[1]:.6g} vs {vals[0]:.6g}: deviation {dev:.4g} > {lim:.4g}")
    return out


# ------------------------------------------------------------------------------ targets out of reach
#: what a target out of reach is, most severe first: the Leq itself (no code gives it), Rloss 0 at the
#: target Leq, an end of the -R..+R span inside the C2 range at the final code; and "elsewhere": Rloss 0
#: at the target Leq found by the post-layout search away from the code the maps solve from (not
#: measured there)
GOALS = ("leq", "rloss0", "span_lo", "span_hi", "elsewhere")
#: the targets each row figure rests on (condition_figures' definitions): "min" / "max" the smallest /
#: largest target, "all" every target.  A figure that could not be made (None) because such a target
#: has no point is explained by that target's record (goal leq or rloss0)
FIGURE_TARGETS = {"leq_min_nH": "min", "leq_max_nH": "max", "srf_GHz": "max", "rloss_low_ohm": "all",
                  "rloss_high_ohm": "all", "leq_shift_c2_pct": "all", "idd_mA": "all", "port_stable": "all"}
#: figures that ARE a span end's best figure (the lowest / highest Rloss in the C2 range): with a span
#: end out of reach they carry its record beside them (the figure misses its limit by itself)
SPAN_FIGURES = {"rloss_low_ohm": "span_lo", "rloss_high_ohm": "span_hi"}


def cap_text(c: float) -> str:
    return f"{c * 1e12:.3g} pF" if c >= 1e-12 else f"{c * 1e15:.3g} fF"


def code_text(band, trim: float, c1: float, c2: float | None) -> str:
    """The code of a point as the list prints it: 'band 2, trim +80 uA, C1 4.96 pF, C2 60 fF'."""
    return (f"band {band}, trim {trim * 1e6:+.3g} uA, C1 {cap_text(c1)}, "
            f"C2 {'-' if c2 is None else cap_text(c2)}")


def out_of_reach(target_nH: float, goal: str, best: float, band, trim: float, c1: float, c2: float,
                 span: float = 0.0) -> dict:
    """One target's record: what is out of reach (goal), the best figure found and the code there.
    target: the goal's value (Leq nH for "leq", 0 for "rloss0", -span / +span for the span ends)."""
    if goal not in GOALS:
        raise ValueError(f"goal {goal!r} not in {GOALS}")
    value = {"leq": target_nH, "rloss0": 0.0, "span_lo": -span, "span_hi": span, "elsewhere": 0.0}[goal]
    what = (f"Leq {target_nH:g} nH at Rloss 0" if goal == "leq"
            else f"Rloss {value:+g} ohm at {target_nH:g} nH" if value else f"Rloss 0 at {target_nH:g} nH")
    return dict(target_nH=float(target_nH), goal=goal, what=what, target=float(value), best=float(best),
                unit="nH" if goal == "leq" else "ohm", at=code_text(band, trim, c1, c2))


def miss_of(rec: dict) -> tuple[int, float]:
    """How far a record is from its goal, for picking the worst: (severity, distance); the Leq
    itself out of reach is worst, then Rloss 0, then a span end."""
    sev = {"leq": 3, "rloss0": 2, "span_lo": 1, "span_hi": 1, "elsewhere": 0}[rec["goal"]]
    return sev, abs(rec["best"] - rec["target"])


def also_text(rec: dict) -> str:
    """A record named beside the worst one: 'Rloss 0 at 60 nH out of reach' or, found away from the
    maps' code, 'Rloss 0 at 60 nH found at band 2, trim +20 uA, ...'."""
    return f"{rec['what']} found at {rec['at']}" if rec["goal"] == "elsewhere" else f"{rec['what']} out of reach"


def unreached_by_figure(records: list[dict], targets, figs: dict) -> dict:
    """{figure key: the record it rests on} for figures.json <view>/<corner>/<supply>/unreached:
      - a figure that could not be made (None in figs): the worst leq / rloss0 record of the targets it
        rests on (FIGURE_TARGETS);
      - rloss_low_ohm / rloss_high_ohm: the worst record of their span end (SPAN_FIGURES) over every
        target (the figure, the worst over the targets, is that record's best).
    The worst: miss_of (a tie keeps the first target); `also` names the other records that bear on
    it.  A figure that was made from a point (a nearest point included) carries no record: it is judged
    as measured."""
    lo_t, hi_t = min(targets), max(targets)
    out = {}
    for key, which in FIGURE_TARGETS.items():
        tg = {"min": (lo_t,), "max": (hi_t,), "all": tuple(targets)}[which]
        if figs.get(key) is None:
            goals = ("leq", "rloss0", "elsewhere") + ((SPAN_FIGURES[key],) if key in SPAN_FIGURES else ())
        elif key in SPAN_FIGURES:
            goals = (SPAN_FIGURES[key],)
        else:
            continue
        mine = sorted((r for r in records if r["goal"] in goals and any(
            math.isclose(r["target_nH"], t) for t in tg)), key=lambda r: (r["target_nH"], GOALS.index(r["goal"])))
        if not mine or (figs.get(key) is None and not any(r["goal"] in ("leq", "rloss0", "elsewhere")
                                                          for r in mine)):
            continue      # a missing figure is explained only by a target without a point
        worst = mine[0]
        for r in mine[1:]:
            if miss_of(r) > miss_of(worst):
                worst = r
        rec = {k: worst[k] for k in ("goal", "what", "target", "best", "unit", "at")}
        if worst.get("over"):
            rec["what"] += f" ({worst['over']})"
        out[key] = dict(rec, also=[also_text(r) for r in mine if r is not worst])
    return out


def span_records(target_nH: float, point: dict, inv: dict, span: float) -> list[dict]:
    """The span ends a reached target's final code does not reach inside the C2 range (invariance():
    lo_reached / hi_reached False): the lowest / highest Rloss on its dense C2 line and the C2 there."""
    out = []
    if not point or not inv or inv.get("c2_0") is None:
        return out
    for goal, flag, r, c2 in (("span_lo", "lo_reached", "r_min", "c2_at_r_min"),
                              ("span_hi", "hi_reached", "r_max", "c2_at_r_max")):
        if inv.get(flag) is False:
            out.append(out_of_reach(target_nH, goal, inv[r], point["band"], point["trim"], point["c1"],
                                    inv[c2], span))
    return out


def condition_records(targets, pts: dict, inv: dict, span: float, searched: list[dict] = ()) -> list[dict]:
    """Every target out of reach at one condition: `searched` (the post-layout search's records, one
    per target whose Rloss-0 point was not found), then per other target with a point and a dense C2
    line: a point that is only the nearest (no line brackets the Leq at Rloss 0: the Leq at Rloss 0
    there, the code) or the span ends its final code does not reach (span_records)."""
    recs = list(searched)
    done = {r["target_nH"] for r in recs}
    for tgt in targets:
        q, v = pts.get(tgt), inv.get(tgt)
        if q is None or v is None or tgt in done:
            continue
        if not q.get("reached", True):
            l0 = v["l0"] if v.get("l0") is not None else q["l0"]
            c2 = v["c2_0"] if v.get("c2_0") is not None else q.get("c2_0")
            recs.append(out_of_reach(tgt, "leq", l0, q["band"], q["trim"], q["c1"], c2, span))
        else:
            recs += span_records(tgt, q, v, span)
    return recs


def best_at_leq(zfuncs: dict, codes: dict, f0: float, l_target: float, n_c1: int = 400,
                n_c2: int = 121) -> dict | None:
    """The code nearest Rloss 0 among those giving Leq = l_target, over every (band, trim) of zfuncs
    ({(band, trim): z(c1s, c2s) -> complex Zin at f0, broadcasting}) and the whole C1 x C2 range
    (geometric grids; C1 solved by linear interpolation between grid points where Leq crosses the
    target).  A (band, trim) whose codes at that Leq give Rloss of both signs reaches Rloss 0 there
    ("straddles"); the best code is then taken among such (band, trim) only.
    -> dict(rloss, band, trim, c1, c2, straddles, per_fit: {(band, trim): the Rloss nearest 0 there});
    None when no code gives the Leq."""
    c1s = np.geomspace(codes["c1_min"], codes["c1_max"], n_c1)
    c2s = np.geomspace(codes["c2_min"], codes["c2_max"], n_c2)
    w = 2 * math.pi * f0 * 1e-9
    fits = {}
    for (band, trim), zf in sorted(zfuncs.items()):
        z = np.asarray(zf(c1s[None, :], c2s[:, None]), dtype=complex)      # [c2, c1]
        leq = np.imag(z) / w - l_target
        rr = np.real(z)
        best, signs = None, set()
        for j in range(len(c2s)):
            a, b = leq[j, :-1], leq[j, 1:]
            for i in np.nonzero((a == 0) | (a * b < 0))[0]:
                u = a[i] / (a[i] - b[i])
                r = float(rr[j, i] + u * (rr[j, i + 1] - rr[j, i]))
                signs.update((True, False) if r == 0 else (r > 0,))       # exactly 0: reached
                if best is None or abs(r) < abs(best["rloss"]):
                    best = dict(rloss=r, band=band, trim=float(trim), c1=float(c1s[i] + u * (c1s[i + 1] - c1s[i])),
                                c2=float(c2s[j]))
        if best is not None:
            fits[(band, trim)] = dict(best, straddles=len(signs) > 1)
    if not fits:
        return None
    pool = [f for f in fits.values() if f["straddles"]] or list(fits.values())
    out = dict(min(pool, key=lambda f: abs(f["rloss"])))
    out["per_fit"] = {k: f["rloss"] for k, f in fits.items()}
    return out


def next_trim(per_trim: dict) -> float | None:
    """The next trim to fit in the search of one band ({trim: the Rloss nearest 0 at the target Leq}):
    where Rloss changes sign between the best trim and a neighbour, the secant's zero between them;
    else the midpoint towards the neighbour nearer 0; None with fewer than two trims."""
    ts = sorted(per_trim)
    if len(ts) < 2:
        return None
    k = min(range(len(ts)), key=lambda i: (abs(per_trim[ts[i]]), i))
    nbrs = [i for i in (k - 1, k + 1) if 0 <= i < len(ts)]
    for i in nbrs:
        a, b = per_trim[ts[k]], per_trim[ts[i]]
        if a * b < 0:
            return ts[k] - a * (ts[i] - ts[k]) / (b - a)
    i = min(nbrs, key=lambda i: (abs(per_trim[ts[i]]), i))
    return (ts[k] + ts[i]) / 2


def nearest_leq(zfuncs: dict, codes: dict, f0: float, l_target: float, n_c1: int = 60,
                n_c2: int = 60) -> dict | None:
    """The code whose Leq is nearest l_target over every (band, trim) of zfuncs and the C1 x C2 range
    (when no code gives the Leq at all)."""
    c1s = np.geomspace(codes["c1_min"], codes["c1_max"], n_c1)
    c2s = np.geomspace(codes["c2_min"], codes["c2_max"], n_c2)
    w = 2 * math.pi * f0 * 1e-9
    best = None
    for (band, trim), zf in sorted(zfuncs.items()):
        leq = np.imag(np.asarray(zf(c1s[None, :], c2s[:, None]), dtype=complex)) / w
        j, i = np.unravel_index(int(np.argmin(np.abs(leq - l_target))), leq.shape)
        if best is None or abs(leq[j, i] - l_target) < abs(best["leq"] - l_target):
            best = dict(leq=float(leq[j, i]), band=band, trim=float(trim), c1=float(c1s[i]), c2=float(c2s[j]))
    return best
