"""The core flow end to end, as `make` runs it: netlist -> gds -> sign-off -> pex -> figures -> spec.

One session-scoped run builds everything under build/gyrator_core/ (fresh each session), so the
terminal summary's unmet list (conftest.py) always shows this run's figures.  Each gate is a test
of its own; the planted faults that must fail live in the per-gate test files.
"""
from __future__ import annotations

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
CELL = "gyrator_core"
BUILD = REPO / "build" / CELL
FIGURES = BUILD / "figures.json"
SPEC = REPO / "spec" / f"{CELL}.yaml"
PY = sys.executable
TOOLS = ("ngspice", "magic", "netgen", "klayout", "xschem")


def _step(args: list[str], log: Path) -> subprocess.CompletedProcess:
    p = subprocess.run(args, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(f"$ {' '.join(args)}\n--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}\n")
    return p


@pytest.fixture(scope="session")
def flow():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"nokit: tools missing: {missing}", pytrace=False)
    logs = REPO / "build" / "flow_logs"
    logs.mkdir(parents=True, exist_ok=True)
    if FIGURES.exists():
        FIGURES.unlink()     # this session's figures only
    steps = {
        "netlist": [PY, "xschem/gen_gyrator_core.py", "--netlist"],
        "gds": [PY, "layout/gyrator_core.py"],
        "signoff": [PY, "-m", "pgflow.signoff", CELL],
        "pex": [PY, "-m", "pgflow.pex", CELL],
        "figures": [PY, "sim/gyrator_core/run_benches.py", "--require-views", "schematic,pex_c,pex_rc"],
    }
    done = {}
    for name, args in steps.items():
        p = _step(args, logs / f"{name}.log")
        done[name] = p
        # the flow goes on after a sign-off miss (the gate tests report it), not after a crash
        if p.returncode != 0 and name in ("netlist", "gds", "pex"):
            break
    return done


def _ok(flow, name):
    p = flow.get(name)
    assert p is not None, f"{name} did not run (an earlier step failed)"
    assert p.returncode == 0, f"{name} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"


@pytest.mark.parametrize("step", ["netlist", "gds", "pex", "figures"])
def test_step_ran(flow, step):
    _ok(flow, step)


def _figures():
    assert FIGURES.is_file(), "no figures.json"
    return json.loads(FIGURES.read_text())


@pytest.mark.parametrize("gate", ["drc_klayout", "drc_magic", "ring", "lvs", "area_outline"])
def test_signoff_gate(flow, gate):
    f = _figures()
    s = f.get("signoff", {})
    assert gate in s, f"sign-off did not record {gate}: {flow['signoff'].stdout[-2000:]}"
    if gate.startswith("drc"):
        assert s[gate] == 0, f"{gate}: {s[gate]} violations"
    else:
        assert s[gate] is True, f"{gate} failed:\n{flow['signoff'].stdout[-3000:]}"
    assert flow["signoff"].returncode == 0


def test_figures_cover_every_condition(flow):
    _ok(flow, "figures")
    spec = yaml.safe_load(SPEC.read_text())
    cond = spec["conditions"]
    corners = cond["corners"]["binding"] + cond["corners"]["reported"]
    f = _figures()
    for view in ("schematic", "pex_c", "pex_rc"):
        for c in corners:
            for v in cond["supplies"]:
                fig = f[view][c][v]
                for key in ("leq_100M_nH", "rloss_100M_ohm", "srf_GHz", "idd_mA"):
                    assert key in fig and math.isfinite(fig[key]), (view, c, v, key)


def test_pex_differs_from_schematic(flow):
    """The extracted view must really carry parasitics: the SRF drops after extraction."""
    f = _figures()
    assert f["pex_rc"]["tt"]["1.8"]["srf_GHz"] < f["schematic"]["tt"]["1.8"]["srf_GHz"]


def test_spec_checker_gates(flow):
    """`make spec`: exit 0 before the first release unless a gate-now row (sign-off) misses."""
    p = _step([PY, "-m", "pgflow.spec", str(SPEC), str(FIGURES)], REPO / "build" / "flow_logs" / "spec.log")
    assert p.returncode == 0, p.stdout[-4000:] + p.stderr[-2000:]
    assert "UNMET BINDING ROWS" in p.stdout


def test_every_figure_agrees_with_its_independent_method(flow):
    """Current-driven AC vs voltage-driven AC vs transient (Leq, Rloss, SRF) and op vs transient
    supply current (bias supply included), by benches.crosscheck, at every view/corner/supply."""
    sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
    import benches  # noqa: E402
    f = _figures()
    bad = []
    for view in ("schematic", "pex_c", "pex_rc"):
        for corner, per_v in f[view].items():
            for v, figs in per_v.items():
                bad += [f"{view}/{corner}/{v}: {m}"
                        for m in benches.crosscheck(figs, benches.benches_for(view, corner, v))]
    assert not bad, "\n".join(bad)
