"""Study D (issue 12): one design variant of gyrator_core on its parasitic-annotated view.

    PYTHONPATH=. .venv/bin/python analysis/redesign/d/variant.py NAME [--set DEV.FIELD=VALUE ...]
        [--bias PIN.KEY=VALUE ...] [--style strapped] [--probe COND:BAND:C1[,C1..]] [--maps COND[,COND..]]

Makes build/study_d/NAME/repo, a copy of the working tree (tracked and new files, build/ left out),
edits ITS design/gyrator_core.yaml (device fields: model d g s b w l nf; e.g. M6.nf=24, M5.w=80) and
spec pins' bench_value (e.g. vbn6.current=5.2e-4), writes its schematic netlists (make netlist), the
sch_par view of the variant by the parasitics model (pgflow/parasitics.py, fitted on the extraction of
the landed layout in LANDED, default /work/main/build/gyrator_core_active with the design of HEAD),
then runs the probe (analysis/parasitics/probe.py) and / or the full maps (sim/gyrator_core/maps.py)
on that view inside the copy.  Every run folder is under the copy's build/.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[3]
FIELDS = ("model", "d", "g", "s", "b", "w", "l", "nf")


def copy_repo(dst: Path) -> None:
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=REPO, capture_output=True,
                           text=True, check=True).stdout.split()
    if dst.exists():
        shutil.rmtree(dst)
    for f in files:
        if f.startswith("build/") or not (REPO / f).is_file():
            continue
        t = dst / f
        t.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / f, t)
    (dst / ".venv").symlink_to(REPO / ".venv")


def edit_yaml(path: Path, sets: list[str], kind: str) -> None:
    d = yaml.safe_load(path.read_text())
    for s in sets:
        key, _, val = s.partition("=")
        name, _, fld = key.partition(".")
        v: object = yaml.safe_load(val)
        if kind == "design":
            if name in d["devices"]:
                i = FIELDS.index(fld)
                d["devices"][name][i] = v
            elif name in d.get("resistors", {}):
                d["resistors"][name][fld] = v
            elif name in d.get("capacitors", {}):
                d["capacitors"][name][fld] = v
            elif name == "codes":
                d["codes"][fld] = v
            else:
                raise SystemExit(f"no device {name}")
        else:
            d["pins"][name]["bench_value"][fld] = v
    path.write_text(yaml.safe_dump(d, sort_keys=False))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--bias", action="append", default=[])
    ap.add_argument("--style", default="strapped")
    ap.add_argument("--landed", default=str(REPO / "build" / "gyrator_core_active"))
    ap.add_argument("--landed-yaml", default=None, help="the design of the landed layout (default: HEAD's)")
    ap.add_argument("--probe", action="append", default=[])
    ap.add_argument("--maps", default="")
    ap.add_argument("--reach", action="append", default=[], help="COND[:BANDS] (analysis/redesign/d/reach.py)")
    ap.add_argument("--workers", default="2")
    ap.add_argument("--tau", type=float, default=None, help="exploration: C2 branch with a series R of TAU / C2 (tau_patch.py)")
    ap.add_argument("--reuse", action="store_true", help="keep an existing copy (no re-copy, no re-edit)")
    a = ap.parse_args(argv)
    root = REPO / "build" / "study_d" / a.name
    repo = root / "repo"
    if not (a.reuse and repo.exists()):
        copy_repo(repo)
        edit_yaml(repo / "design" / "gyrator_core.yaml", a.set, "design")
        edit_yaml(repo / "spec" / "gyrator_core.yaml", a.bias, "spec")
    env = dict(os.environ, PYTHONPATH=str(repo))
    py = str(repo / ".venv" / "bin" / "python")
    subprocess.run([py, "xschem/gen_gyrator_core.py"], cwd=repo, env=env, check=True, stdout=subprocess.DEVNULL)
    subprocess.run([py, "xschem/gen_gyrator_core.py", "--netlist"], cwd=repo, env=env, check=True,
                   stdout=subprocess.DEVNULL)
    landed_yaml = a.landed_yaml
    if landed_yaml is None:
        landed_yaml = root / "landed.yaml"
        landed_yaml.write_text(subprocess.run(["git", "show", "HEAD:design/gyrator_core.yaml"], cwd=REPO,
                                              capture_output=True, text=True, check=True).stdout)
    code = f"""
import json, sys
from pathlib import Path
from pgflow import schpar as S, parasitics as M, postlayout as PL
b = Path({a.landed!r})
d = PL.core_design().active()
d0 = PL.core_design(Path({str(landed_yaml)!r})).active()
landed = S.from_extraction(b, design=d0)
out = M.write(d, {a.style!r}, landed, d0, b / "layout.json", Path("build/gyrator_core/gyrator_core.sch_par.spice"))
print("view", out)
"""
    subprocess.run([py, "-c", code], cwd=repo, env=env, check=True)
    view = repo / "build" / "gyrator_core" / "gyrator_core.sch_par.spice"
    if a.tau:
        subprocess.run([py, "analysis/redesign/d/tau_patch.py", str(view), str(a.tau)], cwd=repo, env=env, check=True)
    for p in a.probe:
        cond, band, c1s = p.split(":")
        cmd = [py, "analysis/parasitics/probe.py", str(view), "--cond", cond, "--band", band,
               "--root", str(repo / "build" / "probe" / p.replace(":", "_").replace("/", "_").replace(",", "_"))]
        for c1 in c1s.split(","):
            cmd += ["--c1", c1]
        print(f"== {a.name} probe {p}", flush=True)
        subprocess.run(cmd, cwd=repo, env=env, check=True)
    for r in a.reach:
        cond, _, bands = r.partition(":")
        cmd = [py, "analysis/redesign/d/reach.py", str(view), "--cond", cond, "--bands", bands or "1,2",
               "--root", str(repo / "build" / "reach" / r.replace(":", "_").replace("/", "_").replace(",", "_"))]
        print(f"== {a.name} reach {r}", flush=True)
        subprocess.run(cmd, cwd=repo, env=env)
    for cond in [c for c in a.maps.split(",") if c]:
        t = cond.replace("/", "_").replace(".", "p")
        cmd = [py, "sim/gyrator_core/maps.py", "--netlist", str(view), "--view", "pex_c", "--only", cond,
               "--run-root", str(repo / "build" / "maps_sp" / t), "--figures", str(repo / "build" / f"fig_{t}.json"),
               "--out", str(repo / "build" / f"maps_{t}.json")]
        print(f"== {a.name} maps {cond}", flush=True)
        subprocess.run(cmd, cwd=repo, env=env)
    return 0


if __name__ == "__main__":
    sys.exit(main())
