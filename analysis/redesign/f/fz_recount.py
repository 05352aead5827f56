"""Study F: a Monte Carlo's count again with the code-range term of mc.py (HEAD 84b23af): a seed counts
only at a C1 / C2 inside the code ranges its maps searched (maps.json meta.codes).  No simulation: the
per-seed points and verdicts of the run's mc_dev.json / mc.json, re-judged by mc.seed_status.

    PYTHONPATH=. .venv/bin/python analysis/redesign/f/fz_recount.py MC_JSON [MC_JSON ..]
(the maps.json is the one the run recorded; a run whose mc.py had no range term is judged here with it.)"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "sim" / "gyrator_core"))
import mc  # noqa: E402

for p in sys.argv[1:]:
    d = json.loads(Path(p).read_text())
    crit = dict(mc.criterion(mc.load_spec()), codes=mc.code_ranges(Path(d["maps"])))
    out = []
    for r in d["seeds"]:
        # a seed solved without the range term has its verdicts; one outside the ranges is not solved now
        out.append((r["seed"], mc.seed_status(r, crit), mc.in_code_range(r, crit["codes"])))
    n = sum(s == "pass" for _, s, _ in out)
    outside = [k for k, s, i in out if not i]
    print(f"{p}: recorded pass {d['pass_seeds']}, with the code ranges {n} of {len(out)}; "
          f"outside the ranges: {outside}; C1 {crit['codes']['c1']}, C2 {crit['codes']['c2']}")
