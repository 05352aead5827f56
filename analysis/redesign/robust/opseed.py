"""Operating point of one mismatch seed at a candidate's nominal 60 nH code (tt_mm, `.option seed`):
the DUT node voltages and the drain currents of the port-stage devices (is the core in its second DC state?).

    PYTHONPATH=. .venv/bin/python -m analysis.redesign.robust.opseed CAND SEED [SEED ...]
"""
import json
import sys

from analysis.redesign.robust import run as R

import dut as D  # noqa: E402
from pgflow import ngspice  # noqa: E402


def main():
    R.load_candidates()
    name, seeds = sys.argv[1], [int(x) for x in sys.argv[2:] if not x.startswith("--")]
    npth = R.setup(name, R.CANDIDATES[name])
    m = json.loads((R.ROOT / name / "maps_tt_1p62.json").read_text())
    q = m["conditions"]["tt 1.62 V"]["targets"]["60"]["point"]
    ns = ""
    if "--nodeset" in sys.argv:
        seeds.remove(-1) if -1 in seeds else None
        ns = ".nodeset v(in)=1.141 v(xdut.v1)=0.3236 v(xdut.v2)=0.9817 v(xdut.v3)=0.9344 v(xdut.v4)=0.638 v(xdut.e)=0.2962 v(xdut.g9)=1.275\n"
    for s in seeds + [0]:
        h = D.mismatch_header("tt", "1.62", netlist=npth) if s else D.header("tt", "1.62", netlist=npth)
        code = D.code_lines(c1=q["c1"], c2=q["c2_0"], trim=q["trim"], band=q["band"], netlist=npth)
        devs = ["m4", "m7", "m1", "m2", "m6", "m9", "m5", "mp2", "m3", "mpi", "mpib"]
        ctl = code + ["op", "print v(in) v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(xdut.e) v(xdut.g9)"]
        ctl += [f"print @m.xdut.x{d}.msky130_fd_pr__{'pfet' if d.startswith('mp') or d == 'm3' else 'nfet'}_01v8_lvt[id]" for d in devs]
        deck = h + ns + (f".option seed={s}\n" if s else "") + "IAC 0 in dc 0 ac 0\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
        r = ngspice.run(deck, R.ROOT / name / "opseed" / f"s{s}{'n' if ns else ''}", "op")
        print(f"seed {s}:", " ".join(f"{k}={v:.4g}" for k, v in r.measures.items()))


main()
