"""Study E: small-signal capacitances of the port-side devices at a code (BSIM4 op values, ngspice).

    cd build/study_d/<variant>/repo && PYTHONPATH=. taskset -c 4,5 .venv/bin/python \
        analysis/redesign/e/srf_devcaps.py --cond tt/1.8 --code BAND,TRIM,C1,C2 [--dev MPI,M4,M3,...]

Per device (summed over its instances in the sch_par view): gm, gds, id and the BSIM4 capacitances
cgg, cgd, cgs, cdd, cdg, cbd (capbd: drain junction), capbs, in fF.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

REPO = Path.cwd()
sys.path.insert(0, str(REPO)); sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
import dut as D  # noqa: E402
import maps as MP  # noqa: E402
from pgflow import ngspice  # noqa: E402

VIEW = REPO / "build" / "gyrator_core" / "gyrator_core.sch_par.spice"
PARAMS = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cgb", "cdd", "cdg", "cds", "cbd", "capbd", "capbs", "cbb")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cond", default="tt/1.8")
    ap.add_argument("--code", required=True)
    ap.add_argument("--dev", default="MPI,M4,M3,M7,MP2,M2,M1,M5,M9,M6,MPIB")
    ap.add_argument("--netlist", default=str(VIEW))
    a = ap.parse_args(argv)
    corner, _, supply = a.cond.partition("/")
    spec = D.load_spec()
    nl = Path(a.netlist)
    codes, _ = MP.codes_of(D.load(nl))
    b, t, c1, c2 = a.code.split(",")
    cond = MP.Condition(corner, supply, spec=spec, netlist=nl, codes=codes,
                        root=REPO / "build" / "attr" / "devcaps" / a.cond.replace("/", "_"))
    cond.allow = tuple(cond.allow) + (r"^Warning: singular matrix:\s+check node \S+$",)
    cond.prepare(band=int(b), trim=float(t), tag="op")
    text = nl.read_text()
    inst = {}
    for ln in text.splitlines():
        m = re.match(r"X(\w+?)_(\d+) .*(sky130_fd_pr__[pn]fet_01v8\w*)", ln)
        if m:
            inst.setdefault(m.group(1), []).append((f"x{m.group(1).lower()}_{m.group(2)}", m.group(3)))
    lines = [cond.code(band=int(b), trim=float(t), c1=float(c1), c2=float(c2)), "op"]
    keys = []
    for d in a.dev.split(","):
        for x, model in inst[d]:
            for p in PARAMS:
                k = f"{d}_{x}_{p}"
                keys.append((d, p, k))
                lines.append(f"let {k} = @m.xdut.xactive.{x}.m{model}[{p}]")
                lines.append(f"echo VAL {d} {p} $&{k}")
    deck = cond.header + "IAC 0 in dc 0 ac 1\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    r = ngspice.run(deck, cond.root / "caps", "caps", allow=cond.allow)
    tot = {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["VAL"] and len(f) == 4:
            tot.setdefault(f[1], {}).setdefault(f[2], 0.0)
            tot[f[1]][f[2]] += float(f[3])
    print(f"{a.cond} code {a.code}")
    print("dev   " + " ".join(f"{p:>8s}" for p in PARAMS))
    for d, v in tot.items():
        row = []
        for p in PARAMS:
            x = v.get(p)
            if x is None:
                row.append(f"{'-':>8s}")
            elif p.startswith("c"):
                row.append(f"{x * 1e15:8.1f}")
            elif p == "id":
                row.append(f"{x * 1e6:8.1f}")
            else:
                row.append(f"{x * 1e3:8.3f}")
        print(f"{d:5s} " + " ".join(row))
    print("(id uA, g mS, c fF; BSIM4 signs: off-diagonal cXY = -dQX/dVY)")


if __name__ == "__main__":
    main()
