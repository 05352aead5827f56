"""Study F: study E's hand edits of a variant copy's sch_par view (analysis/redesign/e/srf_attr.py `apply`:
rins, ccs, addc, ...), applied in place with a trailing comment naming them.  Run inside the copy:

    PYTHONPATH=. .venv/bin/python <repo>/analysis/redesign/f/view_edit.py "EDIT[&EDIT..]" [LABEL]
(the view build/gyrator_core/gyrator_core.sch_par.spice of the current folder; LABEL: the comment's words,
default "study E hand edits")"""
import sys
from pathlib import Path

# srf_attr.py's module body up to its main() (its imports read the copy it runs in: the current folder)
src = (Path(__file__).resolve().parents[1] / "e" / "srf_attr.py").read_text().split("\ndef main")[0]
g: dict = {}
exec(compile(src, "srf_attr", "exec"), g)
edits = sys.argv[1]
label = sys.argv[2] if len(sys.argv) > 2 else "study E hand edits"
v = Path("build/gyrator_core/gyrator_core.sch_par.spice")
v.write_text(g["apply"](v.read_text(), edits) + f"\n* {label}: {edits}\n")
print("edited", v, edits)
