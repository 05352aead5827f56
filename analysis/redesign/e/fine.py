"""Study E (stability of the study-D variants): benches at ONE code point of a variant's view, outside
the product code (exploration only; nothing here is a flow step).

    PYTHONPATH=<variant repo> .venv/bin/python analysis/redesign/e/fine.py REPO --cond tt/1.8 \
        --band 1 --trim -20e-6 --c1 3e-12 --c2 4e-13 --out DIR [--bench ac|tran|pz] [--solver klu|sparse]

REPO is a variant copy (build/study_d/<name>/repo): its sch_par view (tau-patched) and its dut.py
(header, code lines).  Benches:
  ac    the port's Zin, current-driven (1 A AC into `in`), port open and with 50 ohm through a 1 uF
        block (the same termination as the maps' kick bench), and voltage-driven (the maps' vdrive
        bench: 1 V through 1 uF, VSNS senses i), each on dec NPD 1e4..1e10 (the maps' grid) and a
        dense dec NPD_D sweep; wrdata 15 digits.  Node voltages v1, v2, v3, v4, g6, g1 saved too.
  tran  a 1 fC kick (1 uA x 1 ns) into the port, open and into 50 ohm, TSTOP long, with the wells'
        pw2dn junctions replaced by the same diode model without its 9e-10 ohm series resistance
        (DC and capacitance identical; that resistance is what stops the maps' kick at its edge)
  pz    ngspice .pz of V(in)/I(in) (current-driven open port) on the same netlist (junctions as in tran)
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NODES = ["v(in)", "v(xdut.v1)", "v(xdut.v2)", "v(xdut.xactive.v3__m9_d)", "v(xdut.c2s)", "v(xdut.xactive.v4__m6_d)",
         "v(xdut.xactive.g6__m6_g)", "v(xdut.xactive.g1__m1_g)"]


def setup(repo: Path):
    sys.path.insert(0, str(repo))
    sys.path.insert(0, str(repo / "sim" / "gyrator_core"))
    import dut as D  # noqa
    return D


def nors_view(view: Path, out: Path) -> Path:
    """The view with every pw2dn junction as the same diode model without its series resistance."""
    t = view.read_text()
    t = t.replace("sky130_fd_pr__model__parasitic__diode_pw2dn ", "pw2dn_nors ")
    sub = Path("/opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice").read_text()
    m = re.search(r"^\.subckt\s+sky130_fd_pr__model__parasitic__diode_pw2dn a c.*?^\.ends sky130_fd_pr__model__parasitic__diode_pw2dn",
                  sub, re.S | re.M)
    body = m.group(0).replace("sky130_fd_pr__model__parasitic__diode_pw2dn", "pw2dn_nors")
    body = re.sub(r"^\+ rs = .*$", "+ rs = 0", body, flags=re.M)
    body = body.replace("diodeint", "diodeint_nors")
    out.write_text(t + "\n* study E: the pw2dn junction without its series resistance\n" + body + "\n")
    return out


def run(deck: str, d: Path, name: str, timeout=3600) -> tuple[str, float]:
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / f"{name}.sp").write_text(deck)
    t0 = time.monotonic()
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True, timeout=timeout,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    (d / f"{name}.stdout").write_text(p.stdout)
    (d / f"{name}.stderr").write_text(p.stderr)
    return p.stdout + p.stderr, time.monotonic() - t0


def wr(fn, vecs):
    return f"set wr_singlescale\nset wr_vecnames\noption numdgt=15\nwrdata {fn} {' '.join(vecs)}"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("repo")
    ap.add_argument("--cond", default="tt/1.8")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--trim", type=float, required=True)
    ap.add_argument("--c1", type=float, required=True)
    ap.add_argument("--c2", type=float, required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--bench", default="ac")
    ap.add_argument("--solver", default="klu")
    ap.add_argument("--npd", type=int, default=30)
    ap.add_argument("--npd-dense", type=int, default=400)
    ap.add_argument("--dense", default="1e5,1e10")
    ap.add_argument("--tstop", type=float, default=4e-6)
    ap.add_argument("--tmax", type=float, default=20e-12)
    ap.add_argument("--view", default=None, help="another netlist than the repo's sch_par view")
    ap.add_argument("--nors", action="store_true", help="ac/pz on the junctions without series R")
    ap.add_argument("--nodeset", default=None, help="an op run's stdout (print all): its nets as .nodeset")
    ap.add_argument("--extra", action="append", default=[], help="extra control lines after the code")
    a = ap.parse_args(argv)
    repo = Path(a.repo).resolve()
    D = setup(repo)
    view = Path(a.view) if a.view else repo / "build" / "gyrator_core" / "gyrator_core.sch_par.spice"
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    corner, supply = a.cond.split("/")
    if a.bench in ("tran", "pz") or a.nors:
        nv = nors_view(view, out / "view_nors.spice")
        # dut.load wants the design pins / sizes: same netlist text apart from the junctions
        hdr = D.header(corner, supply, netlist=view).replace(f".include {view.resolve()}", f".include {nv.resolve()}")
    else:
        hdr = D.header(corner, supply, netlist=view)
    if a.nodeset:
        ns = []
        for ln in Path(a.nodeset).read_text().splitlines():
            m = re.match(r"^(\S+) = (\S+)$", ln)
            if not m:
                continue
            k = m.group(1)
            if "#" in k or "[" in k or not (k == "in" or k.startswith("xdut.")):
                continue
            if k.startswith("xdut.xactive.") and "." in k[len("xdut.xactive."):]:
                continue
            ns.append(f".nodeset v({k})={m.group(2)}")
        hdr = hdr.rstrip("\n") + "\n" + "\n".join(ns) + "\n"
    if a.solver == "sparse":
        hdr = hdr.replace(".option klu", ".option sparse")
    code = "\n".join(D.code_lines(c1=a.c1, c2=a.c2, trim=a.trim, band=a.band, netlist=view) + a.extra)
    idd = "\n".join(D.idd_lines("IDD"))
    f1, f2 = a.dense.split(",")

    def sweeps(stem):
        """The wide and the dense AC sweep of one termination -> STEM.txt, STEMd.txt."""
        return (f"ac dec {a.npd} 1e4 1e10\n{wr(stem + '.txt', NODES)}\ndestroy all\n"
                f"ac dec {a.npd_dense} {f1} {f2}\n{wr(stem + 'd.txt', NODES)}\ndestroy all")
    if a.bench == "ac":
        deck = f"""* study E ac bench {a.cond} band {a.band} trim {a.trim} c1 {a.c1} c2 {a.c2}
{hdr}
IAC 0 in dc 0 ac 1
CBLKL in nl 1e-6
RLOAD nl 0 1e12
VDRV drv 0 dc 0 ac 0
CCPL drv p 1e-6
RDRV p pp 1e12
VSNS pp in dc 0
.control
{code}
op
{idd}
print v(in) v(xdut.v1) v(xdut.v2) v(xdut.xactive.v3__m9_d) v(xdut.xactive.v4__m6_d)
destroy all
{sweeps('zo')}
alter rload = 50
{sweeps('z50')}
alter rload = 1e12
alter iac ac = 0
alter vdrv ac = 1
alter rdrv = 1e-3
ac dec {a.npd} 1e4 1e10
{wr('zv.txt', ['v(in)', 'i(vsns)'])}
destroy all
ac dec {a.npd_dense} {f1} {f2}
{wr('zvd.txt', ['v(in)', 'i(vsns)'])}
destroy all
.endc
.end
"""
    elif a.bench == "tran":
        T1, TR, TK = 10e-9, 10e-12, 1e-9
        deck = f"""* study E kick {a.cond} band {a.band} trim {a.trim} c1 {a.c1} c2 {a.c2}
{hdr}
IKICK 0 in dc 0 pwl(0 0 {T1} 0 {T1 + TR} 1e-6 {T1 + TR + TK} 1e-6 {T1 + 2 * TR + TK} 0)
CBLKL in nl 1e-6
RLOAD nl 0 1e12
.control
{code}
op
{idd}
print v(in) v(xdut.v1) v(xdut.v2) v(xdut.xactive.v3__m9_d) v(xdut.xactive.v4__m6_d)
destroy all
tran {a.tmax} {a.tstop} 0 {a.tmax}
{wr('ko.txt', NODES)}
destroy all
alter rload = 50
tran {a.tmax} {a.tstop} 0 {a.tmax}
{wr('kl.txt', NODES)}
destroy all
.endc
.end
"""
    elif a.bench == "pz":
        deck = f"""* study E pz {a.cond} band {a.band} trim {a.trim} c1 {a.c1} c2 {a.c2}
{hdr}
IAC 0 in dc 0 ac 1
.control
{code}
op
{idd}
pz in 0 in 0 cur pol
print all
.endc
.end
"""
    else:
        raise SystemExit(a.bench)
    log, dt = run(deck, out, a.bench)
    bad = [ln for ln in log.splitlines() if re.search(r"error|singular|too small|abort", ln, re.I)]
    print(f"{a.bench}: {dt:.0f} s, {out}")
    for ln in log.splitlines():
        if ln.startswith("IDD"):
            print(ln)
    if bad:
        print("WARN:", *bad[:10], sep="\n  ")


if __name__ == "__main__":
    main()
