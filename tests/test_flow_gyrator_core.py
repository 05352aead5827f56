"""The redesigned core's flow end to end (pgflow/coreflow.py, run once per session by the `flow`
fixture of tests/conftest.py), as `make` runs it: netlist, maps, mc, kfit, inlevel, model, then the
spec checker.  The layout of the redesigned core is issue 7's: until it exists the binding view
(pex_rc) has no figures and every condition row reads "not yet measured at its condition" with the
schematic's figure at continuous codes beside it.  The sign-off gates keep their test cell
(tests/test_flow_gyrator_core_v1.py).
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import pytest
import yaml

from pgflow import coreflow

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "spec" / f"{coreflow.CELL}.yaml"
FIGURES = coreflow.FIGURES
PY = sys.executable
#: the row figures the maps write at every binding corner x supply of the schematic view
MAP_FIGURES = ("leq_min_nH", "leq_max_nH", "rloss_low_ohm", "rloss_high_ohm", "leq_shift_c2_pct",
               "srf_GHz", "idd_mA", "port_stable")


def _ok(flow, name):
    p = flow.get(name)
    assert p is not None, f"{name} did not run (an earlier step failed)"
    assert p.returncode == 0, f"{name} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"


def _figures() -> dict:
    assert FIGURES.is_file(), "no figures.json"
    return json.loads(FIGURES.read_text())


@pytest.mark.parametrize("step", list(coreflow.STEPS))
def test_step_ran(flow, step):
    _ok(flow, step)


def test_maps_cover_every_binding_condition(flow):
    """Every row figure of the maps at tt/ss/ff x 1.8/1.62 V on the schematic, marked as
    continuous codes (the banks are not built)."""
    _ok(flow, "maps")
    spec = yaml.safe_load(SPEC.read_text())
    cond = spec["conditions"]
    f = _figures()
    assert (f.get("meta") or {}).get("codes", {}).get("schematic") == "continuous"
    for c in cond["corners"]["binding"]:
        for v in cond["supplies"]:
            fig = f["schematic"][c][v]
            for key in MAP_FIGURES:
                assert key in fig, (c, v, key)
                val = fig[key]
                assert isinstance(val, bool) if key == "port_stable" else math.isfinite(val), (c, v, key, val)


def test_spec_checker_gates(flow):
    """`make spec`: exit 0 before the first release (nothing measured misses a gate-now row)."""
    p = coreflow.step([PY, "-m", "pgflow.spec", str(SPEC), str(FIGURES)], coreflow.LOGS / "spec.log")
    assert p.returncode == 0, p.stdout[-4000:] + p.stderr[-2000:]
    assert "UNMET BINDING ROWS" in p.stdout
    assert (FIGURES.parent / "datasheet.md").is_file()


def test_every_map_figure_agrees_with_its_second_method(flow):
    """Each row figure of the maps against its independent twin (voltage-driven Zin for Leq, Rloss,
    the Leq change and the SRF; the kick's settled supply current for Idd; pole fit and kick for the
    stability), by mapsolve.crosscheck, at every binding condition."""
    _ok(flow, "maps")
    sys.path.insert(0, str(REPO / "sim" / "gyrator_core"))
    import mapsolve  # noqa: E402
    spec = yaml.safe_load(SPEC.read_text())
    cond = spec["conditions"]
    f = _figures()
    bad = []
    for c in cond["corners"]["binding"]:
        for v in cond["supplies"]:
            bad += [f"{c}/{v}: {m}" for m in mapsolve.crosscheck(f["schematic"][c][v])]
    assert not bad, "\n".join(bad)
