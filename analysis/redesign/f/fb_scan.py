"""Study F (fb): fixed-code trim scan of a gyrator_core netlist with the maps' own machinery.

    cd build/study_d/fb_z6d/repo && PYTHONPATH=. taskset -c 4,5 .venv/bin/python \
        /work/main/analysis/redesign/f/fb_scan.py --netlist NL --cond tt/1.8 --trims -60,-50,...,20 \
        [--targets 39.6,60,80.8] [--band 2] [--root DIR] --out FILE.json [--no-kick]

Per trim (uA, band fixed): the maps' C1 x C2 grid at that trim (maps.grids, one zin100 deck for every
trim), per target Leq the C1 at Rloss 0 (mapsolve.line_figures / target_point, as maps' step_fixed),
then the maps' own steps at that trim: step_c1ref (C1 exactly), step_inv (the dense C2 line: Leq change
over -R..+R, the floor = lowest Rloss in the C2 range, the highest), check_points (Rloss 0 and +R),
step_wide (AAA pole fit open / into 50 ohm, min Re Zin over the margin band) and step_kick (1 fC kick,
open / into 50 ohm).  The wide step's wrdata is re-fitted here (stability.fit_verdict) to list every
kept pole; the least damped pole in 2..40 MHz (the floating-capacitor mode) is reported (f, Re p/|p|).
The same target at several trims is keyed target + 1e-7 * k nH (the Leq target moves by < 2e-6 nH).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path.cwd()
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
import dut as D  # noqa: E402
import mapsolve as M  # noqa: E402
import maps as MP  # noqa: E402
import stability as S  # noqa: E402
from pgflow.ngspice import read_wrdata  # noqa: E402

MODE_BAND = (2e6, 40e6)


def mode_of(f, h):
    """(f Hz, Re p/|p|) of the least-damped kept pole in MODE_BAND of the AAA fit, or None."""
    try:
        v = S.fit_verdict(f, h)
    except S.StabilityError as e:
        return None
    ps = [p for p in v.poles if MODE_BAND[0] <= p[0] <= MODE_BAND[1]]
    return max(ps, key=lambda p: p[1]) if ps else None


def kicks(cond, cps, folder: Path, reuse: bool) -> dict:
    """maps' step_kick without its second-DC-state guard (a kick that ends in the relaxation oscillation
    of an unstable mode is a verdict here, not a run failure: its settled Idd is kept per point);
    reuse: read the ko / kl files of an earlier run of the same points instead of running ngspice."""
    if not reuse:
        orig = cond.check_state

        def relaxed(tag, idd):
            if tag != "kick":
                orig(tag, idd)
        cond.check_state = relaxed
        try:
            return cond.step_kick(cps)
        finally:
            cond.check_state = orig
    out = {}
    for i, _ in enumerate(cps):
        o, lo = read_wrdata(folder / f"ko{i}.txt"), read_wrdata(folder / f"kl{i}.txt")
        out[i] = MP.evaluate_kick(o.col("time"), np.real(o.col("v(in)")), np.real(o.col("iddk")),
                                  lo.col("time"), np.real(lo.col("v(in)")))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cond", required=True)
    ap.add_argument("--trims", required=True, help="uA, comma separated")
    ap.add_argument("--targets", default=None)
    ap.add_argument("--band", type=int, default=2)
    ap.add_argument("--root", default=None)
    ap.add_argument("--out", required=True)
    ap.add_argument("--no-kick", action="store_true")
    ap.add_argument("--kick-tstop", type=float, default=None, help="s: the kick's length (maps: 400e-9); "
                    "the verdict's thirds scale with it")
    ap.add_argument("--reuse-kick", action="store_true", help="read the kick files of an earlier run (same points)")
    ap.add_argument("--seed-trim", type=float, default=None, help="uA: the op seed's trim (default mid range)")
    ap.add_argument("--allow-gmin", action="store_true",
                    help="accept ngspice's 'Dynamic gmin stepping failed' (true gmin then converges; every op's "
                         "Idd is still checked against the seed's): the tt 1.62 V seeding artefact")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    if a.kick_tstop:
        MP.KICK["TSTOP"] = a.kick_tstop
    corner, supply = a.cond.split("/")
    netlist = Path(a.netlist).resolve()
    spec = D.load_spec()
    codes, _ = MP.codes_of(D.load(netlist))
    root = Path(a.root or (REPO / "build" / "fb_scan" / f"{corner}_{supply.replace('.', 'p')}")).resolve()
    cond = MP.Condition(corner, supply, spec=spec, netlist=netlist, codes=codes, root=root)
    if a.allow_gmin:
        cond.allow = MP.ALLOW_WARM
    targets = [float(x) for x in a.targets.split(",")] if a.targets else list(cond.targets)
    trims = MP.snap([float(x) * 1e-6 for x in a.trims.split(",")])
    g = MP.grids(codes)
    band = a.band
    if a.seed_trim is not None:
        cond.prepare(band=band, trim=a.seed_trim * 1e-6, tag="op_seed")
    else:
        cond.seed_band(band)
    log = {"seed_idd_mA": cond.op["idd_mA"], "codes": codes, "cond": a.cond, "netlist": str(netlist),
           "allow_gmin": a.allow_gmin, "kick_tstop": MP.KICK["TSTOP"], "band": band, "trims_uA": [t * 1e6 for t in trims], "targets": targets}
    # the fixed maps: every trim in one deck
    lines = [(band, t, c1, g["c2s"]) for t in trims for c1 in g["c1s"]]
    res, idd = cond.zin_lines(lines, "fixed")
    pts, keymap = {}, {}
    k = 0
    for ti, t in enumerate(trims):
        per_c1, zero = {}, {}
        for li, (_, tt, c1, _) in enumerate(lines):
            if tt != t:
                continue
            f = M.line_figures(*res[li], cond.span)
            if f:
                per_c1[c1] = dict(trim=t, **{x: y for x, y in f.items() if x != "slope"})
            z = M.crossing(*res[li], 0.0)
            if z:
                zero[c1] = dict(trim=t, c2_0=z[0], l0=z[1])
        for tgt in targets:
            key = tgt + 1e-7 * k
            k += 1
            keymap[key] = (t, tgt)
            p = None
            for cand in (per_c1, zero):
                p = M.target_point(cand, key)
                if p is not None:
                    pts[key] = dict(band=band, reached=True, **p)
                    break
            else:
                p = M.nearest_point(per_c1, key) or M.nearest_point(zero, key)
                pts[key] = None if p is None else dict(band=band, reached=False, **p)
    pts = cond.step_c1ref(pts, "c1ref")
    inv, raw = cond.step_inv(pts, "inv")
    cps = cond.check_points(pts, inv)
    wide = cond.step_wide(cps, "wide")
    kick = {} if a.no_kick else kicks(cond, cps, root / "kick", a.reuse_kick)
    rows = []
    for key, (t, tgt) in keymap.items():
        q, v = pts.get(key), inv.get(key)
        row = dict(trim_uA=t * 1e6, target_nH=tgt, idd_mA=idd.get((band, t)))
        if q is None or v is None:
            row["error"] = "no point"
            rows.append(row)
            continue
        row.update(reached=q["reached"], c1_pF=q["c1"] * 1e12, l0_nH=v["l0"], c2_0_fF=(v["c2_0"] or 0) * 1e15,
                   change_pct=v["shift_pct"], floor_ohm=v["r_min"], high_ohm=v["r_max"],
                   lo_reached=v["lo_reached"], hi_reached=v["hi_reached"])
        for i, cp in enumerate(cps):
            if cp[0] != key:
                continue
            w = wide[i]
            which = cp[1]
            d = dict(c2_fF=cp[5] * 1e15, leq_nH=w["leq_nH"], rloss_ohm=w["rloss_ohm"],
                     rez_min_ohm=w["rez_min_margin_ohm"], rez_min_hz=w["rez_min_margin_hz"],
                     fit_open=w.get("fit_open"), fit_50=w.get("fit_50"),
                     fit_open_rhp=w.get("fit_open_rhp"), fit_50_rhp=w.get("fit_50_rhp"))
            if kick:
                kk = kick[i]
                d.update(kick_open=kk.get("kick_open"), kick_50=kk.get("kick_50"),
                         kick_open_growth=kk.get("kick_open_growth"), kick_50_growth=kk.get("kick_50_growth"),
                         idd_kick_mA=kk.get("idd_mA_kick"))
            try:
                wd = read_wrdata(root / "wide" / f"w{i}.txt")
                f = np.real(wd.col("frequency"))
                z = wd.col("v(in)")
                d["mode_open"] = mode_of(f, z)
                d["mode_50"] = mode_of(f, 1.0 / (z + S.RLOAD_OHM))
            except Exception as e:  # noqa: BLE001
                d["mode_error"] = str(e)
            row[which] = d
        rows.append(row)
    log["rows"] = rows
    log["wall_s"] = time.monotonic() - t0
    log["stats"] = cond.stats
    Path(a.out).write_text(json.dumps(log, indent=1, default=float))
    print(table(log))
    return 0


def _v(d, a, b):
    def one(x):
        return "?" if x is None else ("." if x else "x")
    return one(d.get(a)) + one(d.get(b))


def relax(d, log) -> str:
    """' R' when the open kick's settled Idd is below half the seed's (the relaxation oscillation)."""
    i = d.get("idd_kick_mA")
    return " R" if i is not None and i < 0.5 * log["seed_idd_mA"] else ""


def table(log) -> str:
    out = [f"{log['cond']} band {log['band']} seed Idd {log['seed_idd_mA']:.3f} mA",
           "| trim uA | target nH | C1 pF | Leq(R0) nH | change % | floor ohm | high ohm | "
           "R0 fit o/50, kick o/50 | R+ fit o/50, kick o/50 | mode R0 open / 50 (MHz, Re/|p|) | min Re Zin R0 / R+ ohm |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in log["rows"]:
        if "error" in r:
            out.append(f"| {r['trim_uA']:+.1f} | {r['target_nH']:g} | no point |||||||||")
            continue
        z, h = r.get("0", {}), r.get("hi", {})

        def md(m):
            return "-" if not m else f"{m[0] / 1e6:.1f} {m[1]:+.3f}"
        out.append(
            f"| {r['trim_uA']:+.1f} | {r['target_nH']:g}{'' if r['reached'] else ' (miss)'} | {r['c1_pF']:.3f} | "
            f"{r['l0_nH']:.2f} | {r['change_pct']:.2f} | {r['floor_ohm']:.1f} | {r['high_ohm']:.1f} | "
            f"{_v(z, 'fit_open', 'fit_50')} {_v(z, 'kick_open', 'kick_50')}{relax(z, log)} | "
            f"{_v(h, 'fit_open', 'fit_50')} {_v(h, 'kick_open', 'kick_50')}{relax(h, log)} | "
            f"{md(z.get('mode_open'))} / {md(z.get('mode_50'))} | "
            f"{z.get('rez_min_ohm', float('nan')):.1f} / {h.get('rez_min_ohm', float('nan')):.1f} |")
    return "\n".join(out)


if __name__ == "__main__":
    sys.exit(main())
