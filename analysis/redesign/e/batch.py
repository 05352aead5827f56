"""Study E: fine.py at a list of code points (points json), 2 at a time (exploration only).

    .venv/bin/python analysis/redesign/e/batch.py REPO POINTS.json OUTROOT --nodeset tt/1.8=PATH ... \
        [--benches ac:klu,ac:sparse,tran:klu] [--tstop 1e-6]
"""
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
MAIN = HERE.parents[2]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("repo")
    ap.add_argument("points")
    ap.add_argument("outroot")
    ap.add_argument("--nodeset", action="append", default=[])
    ap.add_argument("--benches", default="ac:klu,ac:sparse,tran:klu")
    ap.add_argument("--tstop", default="1e-6")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--fine-args", default="", help="extra fine.py arguments, space separated")
    a = ap.parse_args()
    ns = dict(x.split("=", 1) for x in a.nodeset)
    pts = json.loads(Path(a.points).read_text())
    jobs = []
    for i, p in enumerate(pts):
        tag = f"{p['cond'].replace('/', '_').replace('.', 'p')}_{p['tgt']}_{p['which']}"
        for b in a.benches.split(","):
            bench, solver = b.split(":")
            out = Path(a.outroot) / tag / f"{bench}_{solver}"
            cmd = [str(MAIN / ".venv/bin/python"), str(HERE / "fine.py"), a.repo, "--cond", p["cond"],
                   "--band", str(p["band"]), f"--trim={p['trim']!r}", "--c1", repr(p["c1"]), "--c2", repr(p["c2"]),
                   "--out", str(out), "--bench", bench, "--solver", solver, "--tstop", a.tstop]
            cmd += a.fine_args.split()
            if p["cond"] in ns:
                cmd += ["--nodeset", ns[p["cond"]]]
            jobs.append((tag, b, cmd))

    def run(j):
        tag, b, cmd = j
        r = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=a.repo, OPENBLAS_NUM_THREADS="1"))
        return f"{tag} {b}: " + " | ".join(ln for ln in (r.stdout + r.stderr).splitlines() if not ln.startswith("  Warning") and "IKR" not in ln)

    with ThreadPoolExecutor(a.workers) as ex:
        for s in ex.map(run, jobs):
            print(s, flush=True)


if __name__ == "__main__":
    main()
