"""fc study: only the maps' first step (the trim x C1 x C2 map at f0 and its flat lines) at one condition,
for a condition whose full maps run failed later (a failed run keeps no flat lines in its json).
Run INSIDE a variant copy (its codes, its tau-patched dut.py):

    cd build/study_d/NAME/repo && PYTHONPATH=$PWD taskset -c 6,7 .venv/bin/python \
        /work/main/analysis/redesign/f/fc_mapflat.py NETLIST COND RUNROOT
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd())); sys.path.insert(0, str(Path.cwd() / "sim" / "gyrator_core"))
import dut as D  # noqa: E402
import maps as MP  # noqa: E402
import mapsolve as M  # noqa: E402

netlist, cond, root = Path(sys.argv[1]).resolve(), sys.argv[2], Path(sys.argv[3]).resolve()
spec = D.load_spec()
dut = D.load(netlist)
codes, _ = MP.codes_of(dut)
corner, supply = cond.split("/")
c = MP.Condition(corner, supply, spec=spec, netlist=netlist, codes=codes, root=root)
g = MP.grids(codes)
solved, idd = c.step_map(g)
print(f"{cond} codes c1 {codes['c1_min']:.3g}..{codes['c1_max']:.3g} c2 {codes['c2_min']:.3g}..{codes['c2_max']:.3g}; "
      f"C1 grid pF {[round(x * 1e12, 3) for x in g['c1s']]}; Idd max {max(idd.values()):.3f} mA")
for band, s in solved.items():
    for c1, v in sorted(s.items()):
        print(f"  flat b{band} C1 {c1*1e12:6.3f} pF trim {v['trim']*1e6:+7.2f} uA  C2 {v['c2_lo']*1e12:.3f}/"
              f"{v['c2_0']*1e12:.3f}/{v['c2_hi']*1e12:.3f} pF  Leq {v['l_lo']:.1f}/{v['l0']:.1f}/{v['l_hi']:.1f} nH")
ch = M.choose_points(solved, c.targets, codes["bands"])
for t, q in ch.items():
    print(f"  chosen {t}: " + ("none" if q is None else f"reached {q.get('reached')} trim {q['trim']*1e6:+.2f} uA C1 {q['c1']*1e12:.3f} pF Leq {q['l0']:.1f}"))
