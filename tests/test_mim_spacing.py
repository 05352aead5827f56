"""Planted fault "a MiM spacing cut": two MiM units at capm.2a (clean) and 5 nm under (fails)."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "tests" / "cases"))

import mim_pair_space  # noqa: E402
from pgflow import drc  # noqa: E402


@pytest.fixture(scope="module", autouse=True)
def tools():
    missing = [t for t in ("klayout", "magic") if shutil.which(t) is None]
    if missing:
        pytest.fail(f"nokit: {missing}", pytrace=False)


@pytest.mark.parametrize("deck", ["klayout", "magic"])
def test_mim_pair_at_limit_is_clean(deck):
    gds, top = mim_pair_space.build(840)
    r = (drc.klayout_drc if deck == "klayout" else drc.magic_drc)(gds, top)
    assert r.ok, r.summary()


@pytest.mark.parametrize("deck", ["klayout", "magic"])
def test_mim_spacing_cut_fails(deck):
    gds, top = mim_pair_space.build(835)
    r = (drc.klayout_drc if deck == "klayout" else drc.magic_drc)(gds, top)
    assert r.ran and not r.ok, r.summary()
    assert any(k.startswith("capm.2") for k in r.counts), r.counts
