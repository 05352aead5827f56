"""Why the unstable Monte Carlo seeds are unstable: which mode, against the mismatch of which pair.

    PYTHONPATH=. taskset -c 4,5 .venv/bin/python analysis/attempts/mc_yield/cause.py [--seeds 28,39,40]
        [--mc build/gyrator_core/mc.json] [--out DIR]

The kit's mismatch models (tt_mm) draw one threshold shift per device instance, the BSIM4 instance
parameter delvto (read back by `print @m.<instance>[delvto]`; `setseed N` + `mc_source` redraws it).
So a seed's mismatch is the list of its devices' delvto, and any part of it can be switched off by
`alter @m.<instance>[delvto] = 0`.  Per seed (a mismatch draw of the MC, at the MC's nominal code):
  * drawn: every delvto as drawn (must reproduce the MC's own point and mode);
  * none:  every delvto 0 (must give the no-mismatch point);
  * without G: the draw with group G's delvto at 0; only G: only group G's delvto as drawn;
and each time C1 / C2 re-solved for Leq 60 nH, Rloss 0 exactly as mc.py does (its seed block, in one
ngspice process), then the wide sweep and the pole fit of 1/(Z + 50): the least damped pole of the
floating-capacitor mode (10-30 MHz) and the most negative Re Z.  Also: the trim moved from the
nominal by +-0.05 % and in the maps' margin steps (maps.MARGIN_STEP_A), at the drawn mismatch.
Prints the tables of analysis/attempts/mc_yield.md and writes <out>/cause.json.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[3]
for p in (REPO, REPO / "sim" / "gyrator_core"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import benches as B  # noqa: E402
import dut as D  # noqa: E402
import maps as MP  # noqa: E402
import mc  # noqa: E402
import stability as S  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

MODE_BAND_HZ = (8e6, 40e6)      # the floating-capacitor mode, open and into 50 ohm, on this core
GROUPS = {                        # device instances (core: xdut.x*, bias emulation: xbias.xr*)
    "M6 + its reference (vbn6)": ["xdut.xm6", "xbias.xrvbn6"],
    "M1 + its reference (vbn1)": ["xdut.xm1", "xbias.xrvbn1"],
    "MP2, MPI + their reference (vbp)": ["xdut.xmp2", "xdut.xmpi", "xbias.xrvbp"],
    "M2 + its reference (vb2)": ["xdut.xm2", "xbias.xrvb2"],
    "trim: MTN, MTP + references": ["xdut.xmtn", "xdut.xmtp", "xbias.xrvtn", "xbias.xrvtp"],
    "band: MPIB, MRB, MSWB + ibb mirror": ["xdut.xmpib", "xdut.xmrb", "xdut.xmswb", "xbias.xribbr", "xbias.xribb"],
    "M3, M4, M5, M7, M9": ["xdut.xm3", "xdut.xm4", "xdut.xm5", "xdut.xm7", "xdut.xm9"],
    "MOS decoupling caps": ["xdut.xmcb2", "xdut.xmcbp", "xdut.xmcbb"],
}
SINGLES = ["xdut.xm6", "xbias.xrvbn6", "xdut.xm1", "xbias.xrvbn1", "xdut.xmp2", "xdut.xmpi", "xbias.xrvbp"]


def instances(header_text: str, netlist: Path) -> dict[str, str]:
    """{instance (xdut.xm6 ...): its BSIM4 path (m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt)}."""
    out = {}
    for prefix, text in (("xdut", netlist.read_text()), ("xbias", header_text)):
        for ln in text.splitlines():
            m = re.match(r"^(X\w+)\s.*\s(sky130_fd_pr__[np]fet_\w+)\s", ln + " ")
            if m:
                out[f"{prefix}.{m.group(1).lower()}"] = f"m.{prefix}.{m.group(1).lower()}.m{m.group(2)}"
    return out


def mode_of(f, z) -> dict:
    """The least damped pole of 1/(Z + 50) and of Z in MODE_BAND_HZ, and min Re Z."""
    out = {}
    for term, F in (("50ohm", 1.0 / (z + S.RLOAD_OHM)), ("open", z)):
        v = S.fit_verdict(f, F)
        ps = [p for p in v.poles if MODE_BAND_HZ[0] <= p[0] <= MODE_BAND_HZ[1]]
        out[term] = max(ps, key=lambda p: p[1]) if ps else None
        out[f"{term}_stable"] = v.stable
    band = f <= f[-1] / S.EDGE
    k = int(np.argmin(np.real(z[band])))
    out["min_rez_ohm"], out["min_rez_f_Hz"] = float(np.real(z[band][k])), float(f[band][k])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--seeds", default="28,39,40")
    ap.add_argument("--mc", default=str(mc.MC_JSON))
    ap.add_argument("--out", default=str(BUILD / "mc_yield_cause"))
    a = ap.parse_args(argv)
    d = json.loads(Path(a.mc).read_text())
    root = Path(a.out)
    spec = mc.load_spec()
    crit = mc.criterion(spec)
    corner, supply = d["corner"], d["supply"]
    nom = d["nominal"]
    netlist = Path(d["netlist"])
    f0 = B.f0_hz(spec)
    op = mc.op_seed(corner, supply, nom, netlist=netlist, root=root / "op")
    hdr = mc.header(corner, supply, mismatch=True, netlist=netlist, nodeset=op["nodeset"])
    inst = instances(hdr, netlist)
    seeds = [int(x) for x in a.seeds.split(",")]
    # 1. every device's delvto per seed
    ctrl = []
    for s in seeds:
        ctrl += ["destroy all", *D.mismatch_lines(s), *D.code_lines(trim=nom["trim"], band=nom["band"], netlist=netlist),
                 "op"] + [f"echo DV {s} {k} $&@{p}[delvto]" for k, p in inst.items()]
    deck = "* delvto per seed (analysis/attempts/mc_yield/cause.py)\n" + hdr + ".control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"
    r = ngspice.run(deck, root / "delvto", "delvto", allow=MP.ALLOW)
    dv: dict[int, dict[str, float]] = {s: {} for s in seeds}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["DV"] and len(f) == 4:
            dv[int(f[1])][f[2]] = float(f[3])
    for s in seeds:
        if len(dv[s]) != len(inst):
            raise SystemExit(f"seed {s}: {len(dv[s])} of {len(inst)} delvto read")
    # 2. the experiments: (label, seed, {instance: delvto}, trim)
    exps = []
    for s in seeds:
        zero = {k: 0.0 for k in inst}
        exps.append(("drawn", s, dict(dv[s]), nom["trim"]))
        exps.append(("none", s, zero, nom["trim"]))
        for g, members in GROUPS.items():
            exps.append((f"without {g}", s, {k: (0.0 if k in members else v) for k, v in dv[s].items()}, nom["trim"]))
            exps.append((f"only {g}", s, {k: (v if k in members else 0.0) for k, v in dv[s].items()}, nom["trim"]))
        for k in SINGLES:
            exps.append((f"only {k}", s, {q: (v if q == k else 0.0) for q, v in dv[s].items()}, nom["trim"]))
        for x in (-5e-4, +5e-4):
            exps.append((f"trim x (1 {x:+.4f})", s, dict(dv[s]), nom["trim"] * (1 + x)))
        for n in range(1, 7):
            exps.append((f"trim {n * MP.MARGIN_STEP_A * 1e6:+.0f} uA", s, dict(dv[s]), nom["trim"] + n * MP.MARGIN_STEP_A))
    # every experiment is a seed block without its own setseed (mc.seed_block), after `setseed s` +
    # `mc_source` and the delvto alters; tags 1..N stand for the seed numbers of the MC's printed lines
    tags = list(range(1, len(exps) + 1))
    # split over two processes
    half = len(tags) // 2
    jobs = []
    for i, part in enumerate((tags[:half], tags[half:])):
        sub = []
        for tag in part:
            label, s, dvs, trim = exps[tag - 1]
            n2 = dict(nom, trim=trim)
            sub += ["destroy all", *D.mismatch_lines(s)]
            sub += [f"alter @{inst[k]}[delvto] = {v:.9g}" for k, v in dvs.items()]
            sub += mc.seed_block(tag, n2, f0, crit["leq_target_nH"], sweep_file=f"z_{tag}.txt",
                                 leq_tol_nH=crit["leq_tol_pct"] / 100 * crit["leq_target_nH"],
                                 rloss_tol_ohm=crit["rloss_abs_max_ohm"], setseed=False, netlist=netlist)
        dk = "* cause experiments (analysis/attempts/mc_yield/cause.py)\n" + hdr + "IAC 0 in dc 0 ac 1\n.control\n" \
            + "\n".join(sub) + "\n.endc\n.end\n"
        jobs.append((dk, root / "exp" / f"w{i}", "exp", dict(expect_files=[f"z_{t}.txt" for t in part])))
    res = ngspice.run_many(jobs, workers=2, allow=MP.ALLOW)
    rows = []
    for (part, rr) in zip((tags[:half], tags[half:]), res):
        got = mc.parse_seeds(rr.stdout, part, f0)
        for tag in part:
            label, s, dvs, trim = exps[tag - 1]
            g = got[tag]
            tab = rr.wrdata(f"z_{tag}.txt")
            m = mode_of(np.real(tab.col("frequency")), tab.col("v(in)"))
            rows.append(dict(seed=s, label=label, trim_uA=trim * 1e6, c1_pF=g["c1"] * 1e12, c2_fF=g["c2"] * 1e15,
                             leq_nH=g["leq_nH"], rloss_ohm=g["rloss_ohm"], nominal_code=g["nominal_code"],
                             solved=mc.seed_solved(g, crit), **m))
    for s in seeds:
        print(f"\nseed {s}: delvto mV " + ", ".join(f"{k.split('.')[-1]} {v * 1e3:+.2f}" for k, v in dv[s].items()))
        print(f"| experiment | trim uA | C1 pF | C2 fF | solved | 50-ohm mode MHz, Re p/|p| | open mode MHz, Re p/|p| | min Re Z ohm (MHz) | nominal-code Leq nH, Rloss ohm |")
        print("|---|---|---|---|---|---|---|---|---|")
        for x in rows:
            if x["seed"] != s:
                continue
            m50, mo = x["50ohm"], x["open"]
            print(f"| {x['label']} | {x['trim_uA']:+.3f} | {x['c1_pF']:.3f} | {x['c2_fF']:.0f} | {'yes' if x['solved'] else 'NO'} | "
                  + (f"{m50[0] / 1e6:.1f}, {m50[1]:+.4f}" if m50 else "-") + " | "
                  + (f"{mo[0] / 1e6:.1f}, {mo[1]:+.4f}" if mo else "-")
                  + f" | {x['min_rez_ohm']:.1f} ({x['min_rez_f_Hz'] / 1e6:.1f}) | "
                  f"{x['nominal_code']['leq_nH']:.2f}, {x['nominal_code']['rloss_ohm']:+.2f} |")
    (root / "cause.json").write_text(json.dumps(dict(delvto=dv, rows=rows, groups=GROUPS), indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
