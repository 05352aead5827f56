"""fc study: study E's fine.py (analysis/redesign/e/fine.py) on the PLAIN schematic netlist of an fc copy
(--view): the saved internal nodes renamed to the plain schematic's -- the same wrapper as fd_fine.py, run
here under this name (the fc runs were made with an identical renamed copy of fine.py).  Arguments as fine.py's."""
import runpy
from pathlib import Path

runpy.run_path(str(Path(__file__).with_name("fd_fine.py")), run_name="__main__")
