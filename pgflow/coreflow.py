"""The redesigned core's flow at schematic level (issue 6), as `make` runs it and the test session
runs it once (tests/conftest.py, fixture `flow`):

    netlist  xschem/gen_gyrator_core.py --netlist        the committed schematic -> sim/LVS netlists
    maps     sim/gyrator_core/maps.py                    continuous-code maps, every row per condition
    mc       sim/gyrator_core/mc.py                      40 mismatch seeds at tt_mm 1.62 V
    mc_extra sim/gyrator_core/mc.py --extra              80 more seeds (the reported row mc_extra_seeds)
    kfit     sim/gyrator_core/fit_k.py                   eq. 5's K per C1 and overall
    inlevel  sim/gyrator_core/input_level.py             Leq against input power, the 5 % point
    model    analysis/core_model_vs_schematic.py         the hand model against the schematic
    layout   layout/gyrator_core_active.py               the core's layout (without C1 / C2)
    signoff  python -m pgflow.signoff gyrator_core_active both DRC decks, ring, LVS, area -> figures.json
    pex      python -m pgflow.pex gyrator_core_active    C-only and R+C extraction
    postlayout python -m pgflow.postlayout               the extractions wrapped as gyrator_core (+ C1/C2,
                                                         the p-wells' junctions)
    maps_pex_rc / maps_pex_c  sim/gyrator_core/maps.py   the maps on the post-layout views (--warm: local
                                                         to the schematic's points) -> figures "pex_rc"/"pex_c"
    schpar_x python -m pgflow.schpar                     sch_par_x: the layout as drawn, reduced from both
                                                         extractions
    view_check sim/gyrator_core/view_check.py            sch_par_x against pex_rc at tt 1.8 V, the schematic
                                                         maps' three target codes -> view_check.json
    parasitics python -m pgflow.parasitics               sch_par: the parasitics model of the committed
                                                         design in the target (strapped) style
    maps_sch_par sim/gyrator_core/maps.py                the full maps on sch_par (SCHPAR_MAPS_ARGS)
    mc_sch_par sim/gyrator_core/mc.py --view sch_par     the Monte Carlo on sch_par -> sch_par mc_pass_seeds

Each step's output goes to build/flow_logs/<step>.log.  A failed `netlist` or `maps` stops the rest
(they read its output); the others go on so that every test reports on its own step.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from .paths import BUILD, REPO

CELL = "gyrator_core"
ACTIVE = "gyrator_core_active"      # the core's layout cell (without the bank capacitors)
# post-layout maps at typical in the test session (an R+C point costs ~2 s against a schematic
# point's 0.03 s: every condition would not fit the CI's hour); `make postmaps` runs the R+C view at
# every condition
POST_MAPS_ARGS = {"pex_rc": ["--only", "tt/1.8"], "pex_c": ["--only", "tt/1.8"]}
WARM_CHECK = BUILD / CELL / "warm_check"      # the warm (post-layout) method run on the schematic
SCH_PAR = BUILD / CELL / f"{CELL}.sch_par.spice"     # the parasitics model's view (pgflow/parasitics.py)
VIEW_CHECK = BUILD / CELL / "view_check.json"        # sch_par_x against pex_rc (sim/gyrator_core/view_check.py)
# the maps on sch_par: every condition, as `make schpar-maps` (a sch_par point costs about a schematic's)
SCHPAR_MAPS_ARGS: list[str] = []
FIGURES = BUILD / CELL / "figures.json"
LOGS = BUILD / "flow_logs"
PY = sys.executable

STEPS = {
    "netlist": ["xschem/gen_gyrator_core.py", "--netlist"],
    "maps": ["sim/gyrator_core/maps.py"],
    "mc": ["sim/gyrator_core/mc.py"],
    "mc_extra": ["sim/gyrator_core/mc.py", "--extra"],
    "kfit": ["sim/gyrator_core/fit_k.py"],
    "inlevel": ["sim/gyrator_core/input_level.py"],
    "model": ["analysis/core_model_vs_schematic.py"],
    # the layout (issue 7): the active cell, its sign-off into the core's figures.json, both extractions,
    # the post-layout views (extraction + parametric C1 / C2 + the p-wells' junctions), their maps
    # the post-layout method (--warm: bilinear C1/C2 fits, local trim and C1 solve) on the SCHEMATIC:
    # its figures must equal the full maps' (tests/test_warm_maps.py), the check of the method itself
    "warm_check": ["sim/gyrator_core/maps.py", "--only", "tt/1.8", "--view", "pex_c",
                   "--netlist", str(BUILD / CELL / f"{CELL}.sch.spice"), "--warm", str(BUILD / CELL / "maps.json"),
                   "--run-root", str(WARM_CHECK), "--figures", str(WARM_CHECK / "figures.json"),
                   "--out", str(WARM_CHECK / "maps.json")],
    "layout": [f"layout/{ACTIVE}.py"],
    "signoff": ["-m", "pgflow.signoff", ACTIVE, "--spec", "spec/gyrator_core.yaml", "--figures", str(FIGURES)],
    "pex": ["-m", "pgflow.pex", ACTIVE, "--mode", "both", "--rc-ignore", f"@{BUILD / ACTIVE / 'layout.json'}"],
    "postlayout": ["-m", "pgflow.postlayout"],
    **{f"maps_{v}": ["sim/gyrator_core/maps.py", "--netlist", str(BUILD / CELL / f"{CELL}.{v}.spice"),
                     "--view", v, "--warm", str(BUILD / CELL / "maps.json"),
                     "--run-root", str(BUILD / CELL / f"maps_{v}"), "--figures", str(FIGURES),
                     "--out", str(BUILD / CELL / f"maps_{v}.json"), *POST_MAPS_ARGS[v]]
       for v in ("pex_rc", "pex_c")},
    # the parasitic-annotated views (issue 12): the layout as drawn checked against pex_rc, the model view,
    # its maps and its Monte Carlo (as `make schpar schpar-maps schpar-mc`)
    "schpar_x": ["-m", "pgflow.schpar"],
    "view_check": ["sim/gyrator_core/view_check.py",
                   "--view", f"sch_par_x={BUILD / CELL / f'{CELL}.sch_par_x.spice'}",
                   "--ref", f"pex_rc={BUILD / CELL / f'{CELL}.pex_rc.spice'}", "--out", str(VIEW_CHECK)],
    "parasitics": ["-m", "pgflow.parasitics"],
    "maps_sch_par": ["sim/gyrator_core/maps.py", "--netlist", str(SCH_PAR), "--view", "sch_par",
                     "--run-root", str(BUILD / CELL / "maps_sch_par"), "--figures", str(FIGURES),
                     "--out", str(BUILD / CELL / "maps_sch_par.json"), *SCHPAR_MAPS_ARGS],
    "mc_sch_par": ["sim/gyrator_core/mc.py", "--netlist", str(SCH_PAR), "--maps",
                   str(BUILD / CELL / "maps_sch_par.json"), "--view", "sch_par", "--figures", str(FIGURES)],
}
CRITICAL = ("netlist", "maps", "layout", "pex", "postlayout", "parasitics")
LAYOUT_CHAIN = ("layout", "signoff", "pex", "postlayout", "maps_pex_rc", "maps_pex_c",
                "schpar_x", "view_check", "parasitics", "maps_sch_par", "mc_sch_par")


def step(args: list[str], log: Path) -> subprocess.CompletedProcess:
    p = subprocess.run(args, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(args)}\n--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}\n")
    return p


def run(steps: dict | None = None) -> dict[str, subprocess.CompletedProcess]:
    """Run the steps in order from a clean figures.json; {step: CompletedProcess} of those run.
    A failed critical step skips the steps that read its output (the layout chain's after a failed
    layout / pex / postlayout; everything after a failed netlist / maps)."""
    if FIGURES.exists():
        FIGURES.unlink()     # this run's figures only
    done = {}
    stop_layout = False
    for name, args in (steps or STEPS).items():
        if stop_layout and name in LAYOUT_CHAIN:
            continue
        p = step([PY, *args], LOGS / f"{name}.log")
        done[name] = p
        if p.returncode != 0 and name in CRITICAL:
            if name in LAYOUT_CHAIN:
                stop_layout = True
            else:
                break
    return done
