"""Which finer stability method is trustworthy: the MC's own methods on known-answer tanks.

    PYTHONPATH=. taskset -c 4,5 .venv/bin/python analysis/attempts/mc_yield/tanks.py [--out DIR] [--zetas ...]

Each tank (tests/cases/stab_tank.py: a 17 MHz mode at Re p / |p| = zeta behind an RC-ladder
background, kind "50" unstable into 50 ohm / kind "open" unstable open when zeta > 0) runs through
sim/gyrator_core/mc.py's own path as a one-seed Monte Carlo (the seeds deck's sweep and the pole fit,
the maps' kick bench), then through both candidate finer methods:
  * dense: mc's finer method (a dense AC sweep around the suspect poles, fitted with the wide sweep);
  * long kick: the maps' kick bench run LONG_X times longer (same step limit), the kick's own verdict.
Prints the verdict of every method per tank and termination against the exact answer (the
generalised eigenvalues of the tank's nodal matrices), with the wall time of each method.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[3]
for p in (REPO, REPO / "sim" / "gyrator_core", REPO / "tests" / "cases"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import benches as B  # noqa: E402
import dut as D  # noqa: E402
import maps as MP  # noqa: E402
import mc  # noqa: E402
import stab_tank as T  # noqa: E402
import stability as S  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

LONG_X = 10          # the long kick: 10 x maps.KICK TSTOP (4 us), the same TMAX (80 000 steps)


def one_tank(kind: str, zeta: float, root: Path, f_hz: float = T.F_MODE) -> dict:
    tk = T.netlist(root / "dut.spice", kind, zeta, f_hz)
    nl = tk["path"]
    spec = mc.load_spec()
    crit = mc.criterion(spec)
    corner, supply = mc.condition(spec)
    nom = dict(trim=0.0, band=1, c1=1e-12, c2=1e-12)
    f0 = B.f0_hz(spec)
    op = mc.op_seed(corner, supply, nom, netlist=nl, root=root / "op")
    kw = dict(corner=corner, supply=supply, nom=nom, f0=f0, netlist=nl, op=op, root=root)
    t = {}
    t0 = time.monotonic()
    (rec,) = mc.run_seeds([1], crit=crit, tag="seeds", workers=1, **kw)
    t["fit"] = time.monotonic() - t0
    t0 = time.monotonic()
    mc.run_kicks([rec], tag="kick", workers=1, **kw)
    t["kick"] = time.monotonic() - t0
    # the dense fit at every termination (whatever the fit and kick said), at the suspects mc would use
    t0 = time.monotonic()
    wins = mc.fine_windows(rec, list(mc.TERMS))
    deck, files = mc.render_fine_deck([(rec, wins)], corner=corner, supply=supply, nom=nom, netlist=nl,
                                      nodeset=op["nodeset"])
    ((fd, zd),) = mc._fine_part((deck, root / "fine", [files]))
    fine = mc.fine_record(rec, list(mc.TERMS), wins, fd, zd)
    t["dense"] = time.monotonic() - t0
    # the long kick
    t0 = time.monotonic()
    k = dict(MP.KICK, TSTOP=MP.KICK["TSTOP"] * LONG_X)
    t2 = k["T1"] + k["TRISE"]
    vals = dict(HEADER=mc.header(corner, supply, mismatch=True, netlist=nl, nodeset=op["nodeset"]).rstrip("\n"),
                IKICK=MP.fmt(k["IKICK"]), TKICK=MP.fmt(k["TKICK"]), T1=MP.fmt(k["T1"]), T2=MP.fmt(t2),
                T3=MP.fmt(t2 + k["TKICK"]), T4=MP.fmt(t2 + k["TKICK"] + k["TRISE"]), TSTOP=MP.fmt(k["TSTOP"]),
                TMAX=MP.fmt(k["TMAX"]), ROPEN=MP.fmt(k["ROPEN"]), RLOAD=MP.fmt(k["RLOAD"]), CBLK=MP.fmt(k["CBLK"]))
    items, kfiles = mc.kick_items([rec], nom, nl)
    r = ngspice.run(D.render_case(MP.CASE["kick"], vals, items), root / "longkick", "longkick",
                    expect_files=kfiles, allow=MP.ALLOW)
    long = {}
    for term, fn in (("open", "ko0.txt"), ("50ohm", "kl0.txt")):
        w = r.wrdata(fn)
        try:
            kv = S.kick_verdict(np.real(w.col("time")), np.real(w.col("v(in)")), tstop=k["TSTOP"],
                                rel_floor=S.KICK_REL_FLOOR)
            long[term] = dict(stable=kv.stable, growth=kv.growth)
        except S.StabilityError as e:
            long[term] = dict(stable=None, error=str(e))
    t["long_kick"] = time.monotonic() - t0
    out = dict(kind=kind, zeta=tk["zeta"], f_Hz=tk["f_Hz"], r=tk["r"], wall_s=t, terms={})
    for term in mc.TERMS:
        truth = tk["rightmost"][term] <= S.RHP_MARGIN
        out["terms"][term] = dict(
            truth_stable=truth, rightmost=tk["rightmost"][term],
            fit=rec["stability"][term].get("stable"), kick=rec["kick"][term]["stable"],
            kick_growth=rec["kick"][term]["growth"], dense=fine[term]["stable"], dense_how=fine[term]["how"],
            long_kick=long[term]["stable"], long_growth=long[term].get("growth"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(BUILD / "mc_yield_tanks"))
    ap.add_argument("--zetas", default="0.03,-0.03,0.003,-0.003,0.0003,-0.0003")
    ap.add_argument("--kinds", default="50,open")
    ap.add_argument("--freq", type=float, default=T.F_MODE, help="the mode's frequency, Hz")
    a = ap.parse_args(argv)
    root = Path(a.out)
    res = []
    for kind in a.kinds.split(","):
        for z in (float(x) for x in a.zetas.split(",")):
            res.append(one_tank(kind, z, root / f"{kind}_{z:+g}_{a.freq:.3g}", a.freq))
            x = res[-1]
            for term, v in x["terms"].items():
                def yn(b):
                    return "-" if b is None else ("stable" if b else "UNSTABLE")
                ok = {m: (v[m] is v["truth_stable"]) for m in ("fit", "kick", "dense", "long_kick")}
                print(f"{kind:>4} {x['f_Hz'] / 1e6:6.2f} MHz zeta {x['zeta']:+.1e} {term:>5}: truth {yn(v['truth_stable']):8s} (rightmost "
                      f"{v['rightmost']:+.2e}) | fit {yn(v['fit']):8s} {'ok' if ok['fit'] else 'WRONG'} | kick "
                      f"{yn(v['kick']):8s} g {v['kick_growth']:.3f} {'ok' if ok['kick'] else 'WRONG'} | dense "
                      f"{yn(v['dense']):8s} {'ok' if ok['dense'] else 'WRONG'} | long kick {yn(v['long_kick']):8s} "
                      f"g {v['long_growth'] if v['long_growth'] is not None else float('nan'):.3f} "
                      f"{'ok' if ok['long_kick'] else 'WRONG'}", flush=True)
            print(f"     wall s: " + ", ".join(f"{k} {v:.1f}" for k, v in x["wall_s"].items()), flush=True)
    (root / f"tanks_{a.freq:.3g}.json").write_text(json.dumps(res, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
