"""Shared test fixtures.  No test may skip: a missing kit or tool FAILS with 'nokit'.

(test_drc.py / test_ringcheck.py do not depend on this file: they set their own path to
tests/cases and define their own `kit` fixture, so this file can grow freely.)"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import paths  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    """The sky130A kit and the sign-off tools; fails (never skips) with 'nokit' when absent."""
    missing = [str(p) for p in (paths.KLAYOUT_DRC, paths.MAGICRC) if not p.is_file()]
    if not paths.kit_present():
        missing.append(f"kit under {paths.KIT}")
    missing += [t for t in ("klayout", "magic") if shutil.which(t) is None]
    if missing:
        pytest.fail("nokit: missing " + ", ".join(missing), pytrace=False)
    return paths.KIT


@pytest.fixture(scope="session")
def spice_kit():
    """The sky130A model library and ngspice; fails (never skips) with 'nokit' when absent."""
    from pgflow import ngspice
    if not paths.SPICE_LIB.is_file():
        pytest.fail(f"nokit: {paths.SPICE_LIB} is missing (PDK_ROOT={paths.PDK_ROOT}); "
                    "install the sky130A kit to run this test", pytrace=False)
    if shutil.which(ngspice.NGSPICE) is None:
        pytest.fail(f"nokit: {ngspice.NGSPICE} is not on PATH", pytrace=False)
    return paths.KIT



@pytest.fixture(scope="session")
def flow(spice_kit):
    """The redesigned core's flow (pgflow/coreflow.py), run once per session: every test that reads
    its outputs (figures.json, maps.json, mc.json, k_fit.json, input_level.json) asks for it."""
    from pgflow import coreflow
    return coreflow.run()
