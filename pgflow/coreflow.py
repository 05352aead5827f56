"""The redesigned core's flow at schematic level (issue 6), as `make` runs it and the test session
runs it once (tests/conftest.py, fixture `flow`):

    netlist  xschem/gen_gyrator_core.py --netlist        the committed schematic -> sim/LVS netlists
    maps     sim/gyrator_core/maps.py                    continuous-code maps, every row per condition
    mc       sim/gyrator_core/mc.py                      40 mismatch seeds at tt_mm 1.62 V
    kfit     sim/gyrator_core/fit_k.py                   eq. 5's K per C1 and overall
    inlevel  sim/gyrator_core/input_level.py             Leq against input power, the 5 % point
    model    analysis/core_model_vs_schematic.py         the hand model against the schematic

Each step's output goes to build/flow_logs/<step>.log.  A failed `netlist` or `maps` stops the rest
(they read its output); the others go on so that every test reports on its own step.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from .paths import BUILD, REPO

CELL = "gyrator_core"
FIGURES = BUILD / CELL / "figures.json"
LOGS = BUILD / "flow_logs"
PY = sys.executable

STEPS = {
    "netlist": ["xschem/gen_gyrator_core.py", "--netlist"],
    "maps": ["sim/gyrator_core/maps.py"],
    "mc": ["sim/gyrator_core/mc.py"],
    "kfit": ["sim/gyrator_core/fit_k.py"],
    "inlevel": ["sim/gyrator_core/input_level.py"],
    "model": ["analysis/core_model_vs_schematic.py"],
}
CRITICAL = ("netlist", "maps")


def step(args: list[str], log: Path) -> subprocess.CompletedProcess:
    p = subprocess.run(args, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(args)}\n--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}\n")
    return p


def run(steps: dict | None = None) -> dict[str, subprocess.CompletedProcess]:
    """Run the steps in order from a clean figures.json; {step: CompletedProcess} of those run."""
    if FIGURES.exists():
        FIGURES.unlink()     # this run's figures only
    done = {}
    for name, args in (steps or STEPS).items():
        p = step([PY, *args], LOGS / f"{name}.log")
        done[name] = p
        if p.returncode != 0 and name in CRITICAL:
            break
    return done
