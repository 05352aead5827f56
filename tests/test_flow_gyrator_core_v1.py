"""The sign-off test cell gyrator_core_v1 end to end, as `make signoff-v1` runs it:
netlist -> gds -> sign-off (both DRC decks, guard rings, LVS, area) -> pex (C-only and R+C).

gyrator_core_v1 is the OLD fixed-code core, retired from the binding sign-off (its layout no
longer matches the redesigned gyrator_core schematic); it stays the realistic test cell of the
DRC, LVS, ring, area and PEX gates.  No benches run on it (the redesigned core's benches replace
its fixed-code Zin benches).  One session-scoped run builds under build/gyrator_core_v1/; the
outputs of an earlier run are removed first, so only this session's files can pass.  The ring
row's licon-gap limit is the project's (spec/gyrator_core.yaml, passed with --spec: the test cell
has no spec of its own).  The planted faults that must fail live in the per-gate test files
(test_gyrator_core_layout.py, test_ringcheck.py, test_area.py).
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import netlist  # noqa: E402

CELL = "gyrator_core_v1"
BUILD = REPO / "build" / CELL
FIGURES = BUILD / "figures.json"
GDS = BUILD / f"{CELL}.gds"
PEX = {"c": BUILD / f"{CELL}.pex.spice", "rc": BUILD / f"{CELL}.pex_rc.spice"}
RING_SPEC = REPO / "spec" / "gyrator_core.yaml"    # the project's ring row (licon-gap limit)
DESIGN = yaml.safe_load((REPO / "design" / f"{CELL}.yaml").read_text())
PY = sys.executable
TOOLS = ("magic", "netgen", "klayout", "xschem")
LOGS = BUILD / "flow_logs"
#: everything a step writes that a test reads: removed before the run (no stale pass)
OUTPUTS = [FIGURES, GDS, BUILD / "layout.json", BUILD / f"{CELL}.lvs.spice", BUILD / f"{CELL}.sch.spice",
           *PEX.values()]


def _step(args: list[str], log: Path) -> tuple[subprocess.CompletedProcess, float]:
    t0 = time.monotonic()
    p = subprocess.run(args, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    dt = time.monotonic() - t0
    log.write_text(f"$ {' '.join(args)}\n({dt:.1f} s, exit {p.returncode})\n--- stdout\n{p.stdout}\n"
                   f"--- stderr\n{p.stderr}\n")
    return p, dt


@pytest.fixture(scope="session")
def flow_v1():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.fail(f"nokit: tools missing: {missing}", pytrace=False)
    LOGS.mkdir(parents=True, exist_ok=True)
    for f in OUTPUTS:
        f.unlink(missing_ok=True)
    steps = {
        "netlist": [PY, f"xschem/gen_{CELL}.py", "--netlist"],
        "gds": [PY, f"layout/{CELL}.py"],
        "signoff": [PY, "-m", "pgflow.signoff", CELL, "--spec", str(RING_SPEC)],
        "pex": [PY, "-m", "pgflow.pex", CELL, "--mode", "both"],
    }
    done, seconds = {}, {}
    t0 = time.monotonic()
    for name, args in steps.items():
        done[name], seconds[name] = _step(args, LOGS / f"{name}.log")
        # the flow goes on after a sign-off miss (the gate tests report it), not after a crash
        if done[name].returncode != 0 and name in ("netlist", "gds"):
            break
    seconds["total"] = time.monotonic() - t0
    (LOGS / "seconds.json").write_text(json.dumps(seconds, indent=1) + "\n")
    print(f"\n{CELL} flow: " + ", ".join(f"{k} {v:.0f} s" for k, v in seconds.items()))
    return done


def _ok(flow, name):
    p = flow.get(name)
    assert p is not None, f"{name} did not run (an earlier step failed)"
    assert p.returncode == 0, f"{name} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"


@pytest.mark.parametrize("step", ["netlist", "gds", "signoff", "pex"])
def test_step_ran(flow_v1, step):
    _ok(flow_v1, step)


def _figures():
    assert FIGURES.is_file(), f"no {FIGURES}"
    return json.loads(FIGURES.read_text())


@pytest.mark.parametrize("gate", ["drc_klayout", "drc_magic", "ring", "lvs", "area_outline"])
def test_signoff_gate(flow_v1, gate):
    s = _figures().get("signoff", {})
    assert gate in s, f"sign-off did not record {gate}: {flow_v1['signoff'].stdout[-2000:]}"
    if gate.startswith("drc"):
        assert s[gate] == 0, f"{gate}: {s[gate]} violations"
    else:
        assert s[gate] is True, f"{gate} failed:\n{flow_v1['signoff'].stdout[-3000:]}"


def test_signoff_area_recorded(flow_v1):
    f = _figures()
    assert f.get("meta", {}).get("signoff_spec") == str(RING_SPEC)
    assert isinstance(f.get("area_mm2"), float) and f["area_mm2"] > 0
    o = json.loads((BUILD / "layout.json").read_text())
    assert (o["top"], o["gds"]) == (CELL, GDS.name)
    assert f["area_mm2"] == pytest.approx(o["area_mm2"], rel=1e-9, abs=0)


def _elements(sub: netlist.Subckt, first: str) -> list[str]:
    return [ln for ln in sub.lines if ln[:1].upper() == first]


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_pex_netlist_has_parasitics(flow_v1, mode):
    """The PEX netlist of this run: its last .subckt is the cell with exactly the design's pins,
    it holds every MiM and resistor of the design and the fets, and parasitic C (and R for R+C)."""
    _ok(flow_v1, "pex")
    path = PEX[mode]
    assert path.is_file(), f"no {path}"
    assert path.stat().st_mtime >= GDS.stat().st_mtime, f"{path} is older than the GDS"
    blocks = netlist.read_subckts(path)
    sub = blocks[-1]
    assert sub.name.lower() == CELL, [b.name for b in blocks]
    assert sorted(p.lower() for p in sub.ports) == sorted(DESIGN["pins"])
    n_fingers = sum(int(v[7]) for v in DESIGN["devices"].values())     # Magic: one line per finger
    xs = [ln.lower().split() for b in blocks for ln in _elements(b, "X")]
    fets = sum(1 for t in xs if any(w.startswith("sky130_fd_pr__") and "fet" in w for w in t))
    res = sum(1 for t in xs if "sky130_fd_pr__res_xhigh_po_0p35" in t)
    caps = sum(1 for t in xs if "sky130_fd_pr__cap_mim_m3_1" in t)
    assert fets == n_fingers, (fets, n_fingers)
    assert res == len(DESIGN["resistors"]) and caps == len(DESIGN["capacitors"]), (res, caps)
    n_c = sum(len(_elements(b, "C")) for b in blocks)
    n_r = sum(len(_elements(b, "R")) for b in blocks)
    assert n_c > 0, "no parasitic capacitor"
    if mode == "rc":
        assert n_r > 0, "R+C netlist with no parasitic resistor"
    print(f"{path.name}: {fets} fet lines, {caps} MiM, {res} resistors, {n_c} C, {n_r} R")
