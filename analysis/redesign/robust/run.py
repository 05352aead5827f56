"""Robustness candidates for gyrator_core (issue 6, deliverable 6): mismatch MC at the nominal trim.

    PYTHONPATH=. taskset -c 0-2 .venv/bin/python -m analysis.redesign.robust.run NAME [--conds tt/1.62,...]
        [--no-mc] [--mc-only]

A candidate = changes relative to design/gyrator_core.yaml (CANDIDATES below): device sizes
{name: (W, L, nf)}, netlist edits (extra kit elements, e.g. a resistor in series with C2), the
50-ohm margin of the maps (mapsolve.MARGIN_MIN_RE_OHM).  Per candidate, under build/robust/NAME/:
design.yaml (private copy; dut.DESIGN_YAML points at it), gyrator_core.sch.spice (the committed
sim netlist with the edits), maps_<cond>.json / figures.json (sim/gyrator_core/maps.py --only),
mc/mc_dev.json (sim/gyrator_core/mc.py --netlist --maps, the tt 1.62 V map).  The run folders of
both tools are moved under build/robust/NAME/ by setting their module constants (RUN_ROOT, RUNS).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[3]
SIM = REPO / "sim" / "gyrator_core"
for p in (REPO, SIM):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import dut as D  # noqa: E402
import mapsolve as MS  # noqa: E402
import maps as MP  # noqa: E402
import mc as MC  # noqa: E402

ROOT = REPO / "build" / "robust"
# the study-B core as committed at 07:24 (design/gyrator_core.yaml + its sim netlist), frozen: the working
# tree moved to the study-C core at 07:50 (spec pins not yet updated); see README
BASE_YAML = ROOT / "_snapshot_b" / "design.yaml"
BASE_NET = ROOT / "_snapshot_b" / "gyrator_core.sch.spice"
# core C (design/gyrator_core.yaml + its netlist as of 07:56, the spec of 07:56): candidates named c_*
BASE_C = dict(yaml=ROOT / "_snapshot_c" / "design.yaml", net=ROOT / "_snapshot_c" / "gyrator_core.sch.spice")


def scale(dev, wx=1.0, lx=1.0, nfx=1.0):
    return ("scale", wx, lx, nfx)


# name: dict(devices={dev: (W, L, nf) or ("scale", wx, lx, nfx)}, edits=[(regex, repl)], margin=ohm)
CANDIDATES: dict[str, dict] = {
    "base": {},
    "margin20": dict(margin=-20.0),
    "margin0": dict(margin=0.0),
}


def load_candidates():
    extra = Path(__file__).with_name("candidates.py")
    if extra.is_file():
        ns: dict = {}
        exec(extra.read_text(), ns)
        CANDIDATES.update(ns.get("CANDIDATES", {}))


def make(name: str, cand: dict) -> tuple[Path, Path]:
    d = ROOT / name
    d.mkdir(parents=True, exist_ok=True)
    by, bn = (BASE_C["yaml"], BASE_C["net"]) if name.startswith("c_") else (BASE_YAML, BASE_NET)
    y = yaml.safe_load(by.read_text())
    net = bn.read_text()
    for dev, v in (cand.get("devices") or {}).items():
        m, dr, g, s, b, w, l, nf = y["devices"][dev]
        if v[0] == "scale":
            _, wx, lx, nfx = v
            w, l, nf = w * wx, l * lx, int(round(nf * nfx))
        else:
            w, l, nf = v
        w = round(float(w), 4)
        l = round(float(l), 4)
        y["devices"][dev] = [m, dr, g, s, b, w, l, int(nf)]
        pat = re.compile(rf"^(X{dev} .*?)\bL=\S+ W=\S+ nf=\S+", re.M)
        net, n = pat.subn(lambda mm: f"{mm.group(1)}L={l:g} W={w:g} nf={int(nf)}", net)
        if n != 1:
            raise SystemExit(f"{name}: X{dev} not found once in the netlist ({n})")
    for a, bb in cand.get("edits") or []:
        net, n = re.subn(a, bb, net, flags=re.M)
        if n < 1:
            raise SystemExit(f"{name}: edit {a!r} matched nothing")
    yp = d / "design.yaml"
    yp.write_text(yaml.safe_dump(y, sort_keys=False))
    npth = d / "gyrator_core.sch.spice"
    npth.write_text(net)          # written after the yaml: check_fresh's mtime order
    return yp, npth


def _allow_known_harmless():
    """mc.py runs its decks without maps.ALLOW; on core C (xhigh_po / high_po resistors in the core) the
    kit's resistor body B-source overflows in an intermediate gmin step ("Error: 1.1e+163, 2 out of range
    for ^", the case maps.ALLOW documents) and mc.py fails closed.  Here every run without an explicit
    `allow` gets maps.ALLOW (the same known-harmless lines, nothing else)."""
    from pgflow import ngspice
    if getattr(ngspice.run, "_robust_wrapped", False):
        return
    orig = ngspice.run

    def run(*a, **kw):
        kw.setdefault("allow", MP.ALLOW)
        return orig(*a, **kw)
    run._robust_wrapped = True
    ngspice.run = run


def setup(name: str, cand: dict):
    _allow_known_harmless()
    yp, npth = make(name, cand)
    D.DESIGN_YAML = yp
    if name.startswith("c_"):          # the spec of the core-C snapshot (the working tree's may move on)
        D.SPEC_YAML = MC.B.SPEC_YAML = ROOT / "_snapshot_c" / "spec.yaml"
    MP.RUN_ROOT = ROOT / name / "maps"
    MC.RUNS = ROOT / name / "mc"
    MC.OUT = ROOT / name
    if "margin" in cand:
        MS.MARGIN_MIN_RE_OHM = cand["margin"]
        MS.margin_trim.__defaults__ = (cand["margin"],)
        MP.MARGIN_RECHECK_OHM = cand["margin"] - 5.0
    return npth


def summary_maps(path: Path) -> dict:
    m = json.loads(path.read_text())
    out = {}
    for c, r in m["conditions"].items():
        if "error" in r:
            out[c] = dict(error=r["error"])
            continue
        out[c] = r.get("figures")
    return out


def quick_stability(f, z):
    """Exploration stand-in for mc.stability_of: 'into 50 ohm' stable when min Re Zin (f <= 1 GHz)
    > -50 ohm (Zin + 50 positive real); open port not judged (True).  Not the flow's verdict."""
    import numpy as np
    band = f <= 1e9
    k = int(np.argmin(np.real(z[band])))
    mre, fm = float(np.real(z[band][k])), float(f[band][k])
    ok = mre > -50.0
    v50 = dict(stable=ok, rhp_poles=[] if ok else [[fm, 0.0]], rhp_poles_full_fit=[], quick=True)
    return {"open": dict(stable=True, rhp_poles=[], rhp_poles_full_fit=[], quick=True), "50ohm": v50,
            "stable": ok, "min_rez_ohm": mre, "min_rez_f_Hz": fm}


def main(argv=None):
    load_candidates()
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("--conds", default="tt/1.62")
    ap.add_argument("--no-mc", action="store_true")
    ap.add_argument("--mc-only", action="store_true")
    ap.add_argument("--seeds", type=int, default=None)
    ap.add_argument("--nodeset", action="store_true", help="MC header with the maps' op seed (.nodeset) at the nominal code")
    ap.add_argument("--lane1", action="store_true", help="one ngspice process at a time (MC on 1 worker)")
    ap.add_argument("--quick", action="store_true", help="MC verdict from min Re Zin > -50 ohm (no pole fits): "
                                                         "exploration only, the README says which counts are quick")
    a = ap.parse_args(argv)
    if a.quick:
        MC.stability_of = quick_stability
    if a.lane1:
        MC.MAX_WORKERS = 1
    cand = CANDIDATES[a.name]
    npth = setup(a.name, cand)
    d = ROOT / a.name
    rc = {}
    if not a.mc_only:
        for c in a.conds.split(","):
            tag = c.replace("/", "_").replace(".", "p")
            rc[c] = MP.main(["--only", c, "--netlist", str(npth), "--figures", str(d / f"figures_{tag}.json"),
                             "--out", str(d / f"maps_{tag}.json"), "--workers", "1"])
    if a.nodeset and not a.no_mc:
        # the maps' operating-point seed (map_op.spice) at the nominal 60 nH code, as `.nodeset` lines in the
        # MC header too: without it some seeds land on a non-converged op (seed 28 of c_m10: g9 at 1.6e15 V,
        # v(in) 6 mV; with the nodeset v(in) 1.147 V, g9 1.279 V, a normal core)
        m = json.loads((d / "maps_tt_1p62.json").read_text())
        q = m["conditions"]["tt 1.62 V"]["targets"]["60"]["point"]
        codes, _ = MP.codes_of(D.load(npth))
        cond = MP.Condition("tt", "1.62", spec=D.load_spec(), netlist=npth, codes=codes, root=d / "nodeset_op")
        cond.prepare(band=q["band"], trim=q["trim"], tag="op_nominal")
        extra = cond.header[len(cond.base_header.rstrip("\n")):]
        orig_header = MC.header

        def header_ns(*aa, **kk):
            return orig_header(*aa, **kk).rstrip("\n") + extra
        MC.header = header_ns
    if not a.no_mc:
        args = ["--netlist", str(npth), "--maps", str(d / "maps_tt_1p62.json")]
        if a.seeds:
            args += ["--seeds", str(a.seeds)]
        if a.lane1:
            args += ["--workers", "1"]
        rc["mc"] = MC.main(args)
    print("RC", rc)


if __name__ == "__main__":
    main()
