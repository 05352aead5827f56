"""Study F part fd: study E's fine.py (analysis/redesign/e/fine.py) on a PLAIN schematic netlist (--view):
the same benches with the saved internal nodes renamed to the plain schematic's (xdut.v3, xdut.v4,
xdut.g6, xdut.g1 instead of sch_par's xdut.xactive.<net>__<pin>).  Arguments as fine.py's.
    PYTHONPATH=<copy> .venv/bin/python analysis/redesign/f/fd_fine.py <copy> --view NETLIST --cond ss/1.62 ...
"""
import sys
from pathlib import Path

src = (Path(__file__).resolve().parents[1] / "e" / "fine.py").read_text()
for a, b in (("xdut.xactive.v3__m9_d", "xdut.v3"), ("xdut.xactive.v4__m6_d", "xdut.v4"),
             ("xdut.xactive.g6__m6_g", "xdut.g6"), ("xdut.xactive.g1__m1_g", "xdut.g1")):
    src = src.replace(a, b)
g = {"__name__": "fd_fine"}
exec(compile(src, "fine.py (fd: plain schematic nodes)", "exec"), g)
sys.exit(g["main"]())
