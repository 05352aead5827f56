"""The parasitics model's MiM plates (pgflow/parasitics.py MIM_PLATE, mim_plate_caps, rescale_mims).

A resized MiM keeps the landed routes' capacitance and gets its plate terms at the new size: the bottom
plate to the substrate, the top plate to the substrate, and the met4-over-met3 coupling Magic extracts
beside the device (the spec's find magic_mim_overlap).  The constants were fitted on Magic extractions of
layout/primitives.py's mim_cap alone at capm 10, 22.21 and 49.85 um (analysis/parasitics/mim_plate.py);
here they are checked against a fresh extraction at two OTHER sizes (15 and 35 um) and against the landed
core's own extraction, and the bookkeeping is checked on the committed design: identity when nothing
changes, the terms moved when a MiM is resized or re-netted, an error when the landed pair is too small.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import parasitics as M  # noqa: E402
from pgflow import postlayout as PL  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

sys.path.insert(0, str(REPO / "analysis" / "parasitics"))
import mim_plate  # noqa: E402

FF = 1e-15


@pytest.fixture(scope="module")
def design():
    return PL.core_design().active()


def _landed_caps(design) -> dict:
    """A stand-in landed extraction: every MiM's plate terms plus 10 fF of route on each pair."""
    out = {}
    for c in design.caps.values():
        plate = M.mim_plate_caps(c.w, c.l)
        for term, pair in M._mim_pairs(c, "vss").items():
            out[pair] = out.get(pair, 10 * FF) + plate[term]
    out[("vdd", "vss")] = 100 * FF
    return out


def _with(design, name, **kw):
    d = copy.deepcopy(design)
    d.caps[name] = dataclasses.replace(d.caps[name], **kw)
    return d


def test_the_committed_design_keeps_the_landed_caps(design):
    caps = _landed_caps(design)
    assert M.rescale_mims(caps, design, design) == caps


def test_a_resized_mim_moves_its_three_terms_and_nothing_else(design):
    caps = _landed_caps(design)
    c = design.caps["CC3"]
    small = _with(design, "CC3", w=22.21, l=22.21)
    out = M.rescale_mims(caps, small, design)
    old, new = M.mim_plate_caps(c.w, c.l), M.mim_plate_caps(22.21, 22.21)
    pairs = M._mim_pairs(c, "vss")
    for term, pair in pairs.items():
        assert out[pair] == pytest.approx(caps[pair] - old[term] + new[term], abs=1e-20), term
    assert {k: v for k, v in out.items() if k not in pairs.values()} == \
        {k: v for k, v in caps.items() if k not in pairs.values()}
    # the other way round: the model of the landed sizes from the small one gives the landed caps back
    back = M.rescale_mims(out, design, small)
    assert all(back[k] == pytest.approx(v, abs=1e-20) for k, v in caps.items())


def test_a_mim_on_a_new_net_takes_its_terms_there(design):
    caps = _landed_caps(design)
    moved = _with(design, "CC3", top="cc3t")
    out = M.rescale_mims(caps, moved, design)
    p = M.mim_plate_caps(design.caps["CC3"].w, design.caps["CC3"].l)
    assert out[("g3", "in")] == pytest.approx(caps[("g3", "in")] - p["top_bottom"], abs=1e-20)
    assert out[("cc3t", "g3")] == pytest.approx(p["top_bottom"], abs=1e-20)
    assert out[("cc3t", "vss")] == pytest.approx(p["top_vss"], abs=1e-20)
    assert out[("g3", "vss")] == pytest.approx(caps[("g3", "vss")], abs=1e-20)     # the bottom stayed on g3


@pytest.mark.parametrize("short,ok", [(0.9, True), (1.1, False)])
def test_a_landed_pair_smaller_than_the_plate(design, short, ok):
    """The landed (g3, vss) holding the plate less 0.9 / 1.1 x MIM_SLACK_F: just inside -> clamped at 0,
    just past -> ModelError naming the pair."""
    caps = _landed_caps(design)
    c = design.caps["CC3"]
    caps[("g3", "vss")] = M.mim_plate_caps(c.w, c.l)["bottom_vss"] - short * M.MIM_SLACK_F
    small = _with(design, "CC3", w=1.0, l=1.0)
    removed = copy.deepcopy(small)
    del removed.caps["CC3"]
    if ok:
        assert M.rescale_mims(caps, removed, design)[("g3", "vss")] == 0.0
    else:
        with pytest.raises(M.ModelError, match=r"\('g3', 'vss'\)"):
            M.rescale_mims(caps, removed, design)


def test_the_landed_core_carries_the_modelled_overlap(flow, design):
    """The landed core's C-only extraction (the flow's) holds each 5 pF coupler's top-bottom term within 1 %
    of the model: the constants describe the cell's own MiMs too."""
    from pgflow import schpar as S
    for step in ("layout", "pex"):
        p = flow.get(step)
        assert p is not None and p.returncode == 0, f"flow step {step} did not run or failed"
    par = S.from_extraction(BUILD / "gyrator_core_active", design=design)
    for n, c in design.caps.items():
        pair = tuple(sorted((c.top, c.bottom)))
        assert par.caps[pair] == pytest.approx(M.mim_plate_caps(c.w, c.l)["top_bottom"], rel=0.01), n


def test_magic_agrees_at_two_other_sizes(tmp_path):
    """A fresh extraction of the primitive alone at capm 15 and 35 um: every term within 0.3 fF or 2 % of
    the model (the fit's residuals are < 0.04 fF; a factor of 2 or a swapped term is far outside)."""
    out = BUILD / "test_parasitics_mim"
    assert mim_plate.main(["--sizes", "15,35", "--out", str(out)]) == 0
    rows = json.loads((out / "mim_plate.json").read_text())["rows"]
    for r in rows:
        want = M.mim_plate_caps(r["w_um"], r["w_um"])
        for term, key in (("bottom_vss", "cbot_vss_fF"), ("top_vss", "ctop_vss_fF"), ("top_bottom", "ctop_cbot_fF")):
            got, model = r[key], want[term] / FF
            assert abs(got - model) <= max(0.3, 0.02 * model), (r["w_um"], term, got, model)
