"""spec/gyrator_core.yaml against the brief.

The brief's figures are written out HERE, by hand, and never read from the spec: the
spec may only move away from them by at most a factor 2, and only on a row that carries
`changed_from_brief:` with a written reason.  This test reads the YAML directly (not
through pgflow.spec), so a checker bug cannot hide a spec drift.
"""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec" / "gyrator_core.yaml"

# ---- the brief ------------------------------------------------------------------------
BINDING_CORNERS = {"tt", "ss", "ff"}
REPORTED_CORNERS = {"ll", "hh"}            # MiM corners: reported only
SUPPLIES_V = {1.8, 1.62}
TEMPERATURE_C = 27
EXTRACTION = {"tt": "nom", "ss": "nom", "ff": "nom"}   # Magic: one typical extraction
BINDING_VIEWS = {"pex_rc"}
REPORTED_VIEWS = {"pex_c", "schematic"}

# id: (side, value, unit, key, needs)
BRIEF_BINDING = {
    "leq_min_nH":       ("maximum", 40.0, "nH", "leq_min_nH", {"banks"}),
    "leq_max_nH":       ("minimum", 80.0, "nH", "leq_max_nH", {"banks"}),
    "rloss_tune_low":   ("maximum", -10.0, "ohm", None, {"banks"}),
    "rloss_tune_high":  ("minimum", 10.0, "ohm", None, {"banks"}),
    "leq_shift_c2_pct": ("maximum", 10.0, "%", "leq_shift_c2_pct", {"banks"}),
    "srf_GHz":          ("minimum", 1.0, "GHz", "srf_GHz", set()),
    "idd_mA":           ("maximum", 4.0, "mA", "idd_mA", set()),
    "mc_yield":         ("minimum", 38, "seeds", None, {"banks", "mc"}),
}
MC_SEEDS = 40
MC_RLOSS_ABS_MAX_OHM = 2.0
MC_LEQ_TARGET_NH = 60.0
MC_LEQ_TOL_PCT = 5.0
MC_SUPPLY_V = 1.62

# key: (side, value, unit)  -- stretch rows, found by the figure they read
BRIEF_STRETCH = {
    "srf_GHz":   ("minimum", 2.0, "GHz"),
    "area_mm2":  ("maximum", 0.05, "mm2"),
    "p5pct_dBm": ("minimum", -10.0, "dBm"),
}

# sign-off rows, as the efabless template: id: (side, value)
BRIEF_SIGNOFF = {
    "drc_klayout": ("maximum", 0),
    "drc_magic":   ("maximum", 0),
    "lvs":         ("equals", True),
    "ring":        ("equals", True),
}

REPORTED_KEYS = {"leq_100M_nH", "rloss_100M_ohm"}   # informational at the fixed code
PINS = {"in", "vdd", "vss", "vbn1", "vbn6", "vb2", "vbc", "vbp"}  # project choice: design/gyrator_core.yaml
BIAS_PINS = ("vbn1", "vbn6", "vb2", "vbc", "vbp")

MAX_FACTOR = 2.0


# ---- helpers --------------------------------------------------------------------------
@pytest.fixture(scope="module")
def spec():
    return yaml.safe_load(SPEC_FILE.read_text())


def all_rows(spec):
    return list(spec.get("electrical_parameters") or []) + list(spec.get("signoff") or [])


def rows_by_id(spec):
    return {r["id"]: r for r in all_rows(spec)}


def limit_matches_brief(spec_value, brief_value, reason) -> tuple[bool, str]:
    """Equal to the brief, or within a factor 2 (same sign) with a written reason."""
    if spec_value == brief_value:
        return True, ""
    if not (isinstance(reason, str) and reason.strip()):
        return False, f"{spec_value} differs from the brief's {brief_value} without changed_from_brief"
    if brief_value == 0 or spec_value == 0 or (spec_value > 0) != (brief_value > 0):
        return False, f"{spec_value} vs the brief's {brief_value}: not a factor of the same sign"
    factor = max(spec_value / brief_value, brief_value / spec_value)
    if factor > MAX_FACTOR:
        return False, f"{spec_value} is a factor {factor:.3g} from the brief's {brief_value} (> {MAX_FACTOR})"
    return True, ""


def check_limit(row, side, value):
    lim = row.get("spec") or {}
    assert side in lim, f"{row['id']}: the brief gives a {side} limit; spec has {sorted(lim)}"
    other = {"minimum", "maximum", "equals"} - {side}
    assert not (other & set(lim)), f"{row['id']}: limit on a side the brief does not give: {lim}"
    ok, why = limit_matches_brief(lim[side], value, row.get("changed_from_brief"))
    assert ok, f"{row['id']}: {why}"


def row_views(spec, row):
    v = row.get("views") or {}
    return (set(v.get("binding", spec["conditions"]["views"]["binding"])),
            set(v.get("reported", spec["conditions"]["views"].get("reported", []))))


def row_corners(spec, row):
    c = row.get("corners") or {}
    return set(c.get("binding", spec["conditions"]["corners"]["binding"]))


def row_supplies(spec, row):
    return {float(s) for s in row.get("supplies", spec["conditions"]["supplies"])}


# ---- the rule itself ------------------------------------------------------------------
def test_factor_rule():
    assert limit_matches_brief(40.0, 40, None)[0]
    assert not limit_matches_brief(44.0, 40, None)[0]               # no reason
    assert not limit_matches_brief(44.0, 40, "   ")[0]              # empty reason
    assert limit_matches_brief(80.0, 40, "reason")[0]               # factor 2 exactly
    assert limit_matches_brief(20.0, 40, "reason")[0]
    assert not limit_matches_brief(81.0, 40, "reason")[0]           # factor > 2
    assert not limit_matches_brief(19.0, 40, "reason")[0]
    assert limit_matches_brief(-15.0, -10, "reason")[0]
    assert not limit_matches_brief(10.0, -10, "reason")[0]          # sign flip
    assert not limit_matches_brief(-25.0, -10, "reason")[0]


# ---- conditions -----------------------------------------------------------------------
def test_conditions(spec):
    c = spec["conditions"]
    assert set(c["corners"]["binding"]) == BINDING_CORNERS
    assert set(c["corners"]["reported"]) == REPORTED_CORNERS
    assert {float(s) for s in c["supplies"]} == SUPPLIES_V
    assert all(isinstance(s, str) for s in c["supplies"]), "supply keys are strings, as in figures.json"
    assert c["temperature_C"] == TEMPERATURE_C
    for corner, ext in EXTRACTION.items():
        assert c["extraction"][corner] == ext, f"extraction for {corner}"
    for corner in BINDING_CORNERS | REPORTED_CORNERS:
        assert corner in c["extraction"], f"no extraction paired with corner {corner}"
    assert set(c["views"]["binding"]) == BINDING_VIEWS
    assert set(c["views"]["reported"]) == REPORTED_VIEWS


def test_pins(spec):
    pins = spec["pins"]
    assert set(pins) == PINS
    assert pins["in"]["other_terminal"] == "vss"
    for p in pins.values():
        assert p["direction"] in {"input", "output", "inout"}
    for p in BIAS_PINS:
        bv = pins[p]["bench_value"]
        assert bv["kind"] in {"mirror", "level", "voltage"}
        assert bv["unit"] in {"A", "V"}
        assert bv["status"] in {"placeholder", "design", "fixed"}
    import yaml as _y
    design = _y.safe_load((Path(__file__).resolve().parent.parent / "design" / "gyrator_core.yaml").read_text())
    assert set(design["pins"]) == PINS, "spec pins and the design's subckt pins differ"
    assert pins["vdd"]["Vmin"] == min(SUPPLIES_V) and pins["vdd"]["Vmax"] == max(SUPPLIES_V)


# ---- binding rows ---------------------------------------------------------------------
@pytest.mark.parametrize("row_id", sorted(BRIEF_BINDING))
def test_binding_row(spec, row_id):
    side, value, unit, key, needs = BRIEF_BINDING[row_id]
    rows = rows_by_id(spec)
    assert row_id in rows, f"brief row {row_id} missing from the spec"
    row = rows[row_id]
    assert row["kind"] == "binding"
    assert row["unit"] == unit
    if key is not None:
        assert row["key"] == key
    check_limit(row, side, value)
    assert set(row.get("needs") or []) == needs
    assert row.get("gate", "release") in {"now", "release"}
    assert row.get("scope", "condition") == "condition"
    binding_views, reported_views = row_views(spec, row)
    assert binding_views == BINDING_VIEWS and reported_views == REPORTED_VIEWS
    assert row_corners(spec, row) == BINDING_CORNERS
    expect_supplies = {MC_SUPPLY_V} if row_id == "mc_yield" else SUPPLIES_V
    assert row_supplies(spec, row) == expect_supplies
    assert isinstance(row.get("brief"), str) and row["brief"].strip()


def test_mc_yield_criterion(spec):
    row = rows_by_id(spec)["mc_yield"]
    crit = row["criterion"]
    assert crit["seeds"] == MC_SEEDS
    assert crit["rloss_abs_max_ohm"] == MC_RLOSS_ABS_MAX_OHM
    assert crit["leq_target_nH"] == MC_LEQ_TARGET_NH
    assert crit["leq_tol_pct"] == MC_LEQ_TOL_PCT
    assert row["spec"]["minimum"] <= crit["seeds"]
    assert row.get("type") == "count"


def test_no_binding_row_outside_the_brief(spec):
    binding = {r["id"] for r in all_rows(spec) if r["kind"] == "binding"}
    assert binding == set(BRIEF_BINDING) | set(BRIEF_SIGNOFF)


def test_required_figure_keys_present(spec):
    keys = {r["key"] for r in all_rows(spec)}
    for k in ("leq_100M_nH", "rloss_100M_ohm", "srf_GHz", "idd_mA", "area_mm2", "p5pct_dBm"):
        assert k in keys


# ---- stretch, reported, sign-off ------------------------------------------------------
@pytest.mark.parametrize("key", sorted(BRIEF_STRETCH))
def test_stretch_row(spec, key):
    side, value, unit = BRIEF_STRETCH[key]
    rows = [r for r in all_rows(spec) if r["kind"] == "stretch" and r["key"] == key]
    assert len(rows) == 1, f"one stretch row reading {key}"
    row = rows[0]
    assert row["unit"] == unit
    assert row["gate"] == "never"
    check_limit(row, side, value)


def test_reported_rows(spec):
    rows = [r for r in all_rows(spec) if r["key"] in REPORTED_KEYS]
    assert {r["key"] for r in rows} == REPORTED_KEYS
    for r in rows:
        assert r["kind"] == "reported" and r["gate"] == "never" and "spec" not in r


@pytest.mark.parametrize("row_id", sorted(BRIEF_SIGNOFF))
def test_signoff_row(spec, row_id):
    side, value = BRIEF_SIGNOFF[row_id]
    row = {r["id"]: r for r in spec["signoff"]}[row_id]
    assert row["kind"] == "binding" and row["gate"] == "now"
    assert row["spec"] == {side: value}, f"{row_id}: sign-off limits never move"
    assert row["key"] == row_id
