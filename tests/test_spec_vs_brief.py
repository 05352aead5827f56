"""spec/gyrator_core.yaml against the brief.

The brief's figures are written out HERE, by hand, and never read from the spec.  Every limit,
side, unit, corner, supply, temperature, view and corner/extraction pair of the spec must EQUAL
the brief's: a limit never moves, not even by a reason written beside it.  The test reads the
YAML directly (not through pgflow.spec), so a checker bug cannot hide a spec drift, and planted
eased limits (40 -> 41 nH, 1.0 -> 0.99 GHz, ...) must fail it.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec" / "gyrator_core.yaml"

# ---- the brief, written out -----------------------------------------------------------
PDK = "sky130A"
BINDING_CORNERS = {"tt", "ss", "ff"}            # "core, 1.8 and 1.62 V, tt/ss/ff, after extraction"
REPORTED_CORNERS = {"ll", "hh"}                 # MiM / resistor corners: the project reports them
SUPPLIES_V = {1.8, 1.62}
TEMPERATURE_C = 27                              # the brief names none; the project's one temperature
BINDING_VIEWS = {"pex_rc"}                      # "after extraction": R+C, series R adds into Rloss
# added by the project (issue 12): the parasitic-annotated schematic, REPORTED only, never binding
PROJECT_REPORTED_VIEWS = {"sch_par"}
REPORTED_VIEWS = {"pex_c", "schematic"} | PROJECT_REPORTED_VIEWS
EXTRACTION = {"tt": "rc_nom", "ss": "rc_nom", "ff": "rc_nom"}   # Magic: one nominal R+C extraction

# id: (side, value, unit, key)
BRIEF_BINDING = {
    "leq_min_nH":       ("maximum", 40.0, "nH", "leq_min_nH"),       # Leq tunable <= 40 nH
    "leq_max_nH":       ("minimum", 80.0, "nH", "leq_max_nH"),       # ... to >= 80 nH
    "rloss_tune_low":   ("maximum", -10.0, "ohm", "rloss_low_ohm"),  # Rloss over >= -10 ..
    "rloss_tune_high":  ("minimum", 10.0, "ohm", "rloss_high_ohm"),  # .. +10 ohm
    "leq_shift_c2_pct": ("maximum", 10.0, "%", "leq_shift_c2_pct"),  # Leq moves <= 10 % over C2
    "srf_GHz":          ("minimum", 1.0, "GHz", "srf_GHz"),          # SRF >= 1 GHz at the largest Leq
    "idd_mA":           ("maximum", 4.0, "mA", "idd_mA"),            # <= 4 mA
    "mc_yield":         ("minimum", 38, "seeds", "mc_pass_seeds"),   # 38 of 40 seeds
    "port_stable":      ("equals", True, "pass", "port_stable"),     # added by the project
}
ADDED_BY_PROJECT = {"port_stable"}
MC = {"seeds": 40, "rloss_abs_max_ohm": 2.0, "leq_target_nH": 60.0, "leq_tol_pct": 5.0, "seed_base": 1}
MC_SUPPLY_V = 1.62
MC_NATURAL_MAX = 40

# id: (side, value, unit, key) -- stretch rows gate nothing
BRIEF_STRETCH = {
    "srf_stretch_GHz": ("minimum", 2.0, "GHz", "srf_GHz"),
    "area_mm2":        ("maximum", 0.05, "mm2", "area_mm2"),
    "p5pct_dBm":       ("minimum", -10.0, "dBm", "p5pct_dBm"),
}

# sign-off rows: id: (side, value)
BRIEF_SIGNOFF = {
    "drc_klayout":  ("maximum", 0),
    "drc_magic":    ("maximum", 0),
    "lvs":          ("equals", True),
    "ring":         ("equals", True),
    "area_outline": ("equals", True),   # added by the project: the area against an independent measure
}
SIGNOFF_ADDED_BY_PROJECT = {"area_outline"}
RING_MAX_LICON_GAP_UM = 1.0             # the project's guard-ring rule: longest licon-free stretch

REPORTED_KEYS = {"model_vs_schematic_grid_pct",    # informational: the hand model on a C1 x C2 grid
                 "mc_extra_seeds"}                 # a second Monte Carlo draw (issue 12), a score
# project choice (design/gyrator_core.yaml): the port, the supplies, the bias lines, the trim references
# and the band control
PINS = {"in", "vdd", "vss", "vbn1", "vbn6", "vb2", "vbp", "vg3", "vtn", "vtp", "band", "ibb"}
BIAS_PINS = ("vbn1", "vbn6", "vb2", "vbp", "vg3")
TRIM_PINS = ("vtn", "vtp")
CONTROL_PINS = ("band",)
SINK_PINS = ("ibb",)          # the band-2 reference current, sunk by the bias block

# The brief's inventory: block -> item ids (first release), and the next release.
BRIEF_INVENTORY = {
    "hand analysis": {"hand_symbolic_zin", "hand_ngspice_check", "hand_gmid_sizing", "hand_k_fit"},
    "inductor core": {"core_schematic", "core_layout", "core_zin_benches", "core_c2_invariance_bench",
                      "core_input_level_bench", "core_stability_bench"},
    "C1/C2 banks": {"c1_bank", "c2_bank", "mim_array_cc", "mim_array_ring", "nfet_switches", "decoder"},
    "constant-gm bias": {"cgm_bias", "bias_startup", "bias_startup_bench"},
    "bandpass top": {"bp_gm_input", "bp_mim_tank", "bp_probe_buffer", "bp_top", "bp_f0_q_sweeps",
                     "bp_tran_startup"},
    "hand-over views": {"symbol_core", "symbol_top", "lef", "veriloga_model", "veriloga_matched",
                        "datasheet_core", "datasheet_top"},
    "Monte Carlo": {"monte_carlo", "make_yield"},
    "planted faults": {"fault_m7_half_rloss_range", "fault_m7_half_lvs", "fault_m5_open_invariance",
                       "fault_m5_open_lvs", "fault_c2_short_rloss_range", "fault_c2_short_lvs",
                       "fault_mim_spacing_array_drc", "fault_decoder_swap_invariance",
                       "fault_ring_missing_core", "fault_ring_missing_mim_array"},
}
NEXT_RELEASE = {"varactor_tuning", "negative_capacitance_converter", "four_transistor_peer"}
BANKS = {"c1_bank", "c2_bank", "nfet_switches", "decoder"}
LAYOUT = {"core_layout"}      # "after extraction": every condition row binds on the core's layout
# rows whose condition needs built items (the rest are measurable now)
NEEDS = {
    "leq_min_nH": LAYOUT | BANKS, "leq_max_nH": LAYOUT | BANKS, "rloss_tune_low": LAYOUT | BANKS,
    "rloss_tune_high": LAYOUT | BANKS,
    "leq_shift_c2_pct": LAYOUT | BANKS | {"core_c2_invariance_bench"},
    "srf_GHz": LAYOUT | BANKS, "idd_mA": LAYOUT | BANKS, "mc_yield": LAYOUT | BANKS | {"monte_carlo"},
    "port_stable": LAYOUT | BANKS | {"core_stability_bench"},
    "srf_stretch_GHz": LAYOUT | BANKS, "p5pct_dBm": LAYOUT | {"core_input_level_bench"},
    "area_mm2": LAYOUT,
    "drc_klayout": LAYOUT, "drc_magic": LAYOUT, "lvs": LAYOUT, "ring": LAYOUT, "area_outline": LAYOUT,
}
# binding rows the project adds to the brief (marked added_by: project), with their own condition:
# id: (side, value, unit, key, views, corners, supplies)
PROJECT_BINDING = {
    # issue 6: the small-signal model predicts the schematic within 20 % (tt 1.8 V)
    "model_agreement_pct": ("maximum", 20.0, "%", "model_vs_schematic_pct", ["schematic"], ["tt"], ["1.8"]),
}


# ---- the comparison ------------------------------------------------------------------
def _rows(spec: dict) -> dict:
    return {r["id"]: r for r in list(spec.get("electrical_parameters") or []) + list(spec.get("signoff") or [])}


def _eq(a, b) -> bool:
    """Equal, and of the same kind (True is not 1)."""
    return type(a) is type(b) and a == b if isinstance(b, bool) or isinstance(a, bool) else a == b


def _limit(problems: list, rid: str, row: dict, side: str, value) -> None:
    lim = row.get("spec")
    if lim != {side: value} or not all(_eq(lim[k], value) for k in lim):
        problems.append(f"{rid}: limit {lim!r}, the brief's is {{{side}: {value!r}}}")


def mismatches(spec: dict) -> list[str]:
    """Every way the spec differs from the brief (empty = equal)."""
    bad: list[str] = []
    if spec.get("PDK") != PDK:
        bad.append(f"PDK {spec.get('PDK')!r}, the brief's is {PDK}")
    if any("changed_from_brief" in r for r in _rows(spec).values()):
        bad.append("a row carries changed_from_brief: limits never move")
    c = spec["conditions"]
    if set(c["corners"]["binding"]) != BINDING_CORNERS or len(c["corners"]["binding"]) != 3:
        bad.append(f"binding corners {c['corners']['binding']}")
    if set(c["corners"].get("reported") or []) != REPORTED_CORNERS:
        bad.append(f"reported corners {c['corners'].get('reported')}")
    if {float(s) for s in c["supplies"]} != SUPPLIES_V or len(c["supplies"]) != 2 \
            or not all(isinstance(s, str) for s in c["supplies"]):
        bad.append(f"supplies {c['supplies']} (strings as in figures.json)")
    if not _eq(c["temperature_C"], TEMPERATURE_C):
        bad.append(f"temperature {c['temperature_C']}")
    if set(c["views"]["binding"]) != BINDING_VIEWS or set(c["views"].get("reported") or []) != REPORTED_VIEWS \
            or len(c["views"]["binding"]) != len(BINDING_VIEWS):
        bad.append(f"views {c['views']}")
    if PROJECT_REPORTED_VIEWS & set(c["views"]["binding"]):
        bad.append(f"a project-added view binds: {sorted(PROJECT_REPORTED_VIEWS & set(c['views']['binding']))}")
    for corner, ext in EXTRACTION.items():
        if c["extraction"].get(corner) != ext:
            bad.append(f"corner {corner} pairs with extraction {c['extraction'].get(corner)!r}, not {ext}")
    for corner in REPORTED_CORNERS:
        if corner not in c["extraction"]:
            bad.append(f"reported corner {corner} has no extraction pairing")
    if c.get("frequency_MHz") != 100:
        bad.append(f"frequency {c.get('frequency_MHz')} MHz: the brief's figures are at 100 MHz")

    rows = _rows(spec)
    for rid, (side, value, unit, key) in BRIEF_BINDING.items():
        row = rows.get(rid)
        if row is None:
            bad.append(f"brief row {rid} missing")
            continue
        if row.get("kind") != "binding" or row.get("gate", "release") not in ("now", "release"):
            bad.append(f"{rid}: kind {row.get('kind')} gate {row.get('gate')}")
        if row.get("unit") != unit or row.get("key") != key:
            bad.append(f"{rid}: unit {row.get('unit')} key {row.get('key')}")
        _limit(bad, rid, row, side, value)
        if (row.get("added_by") == "project") != (rid in ADDED_BY_PROJECT):
            bad.append(f"{rid}: added_by {row.get('added_by')!r}")
        for k in ("views", "corners"):
            if k in row:
                bad.append(f"{rid}: overrides the spec's {k}")
        want_s = {MC_SUPPLY_V} if rid == "mc_yield" else SUPPLIES_V
        if {float(s) for s in row.get("supplies", c["supplies"])} != want_s:
            bad.append(f"{rid}: supplies {row.get('supplies')}")
        if set(row.get("needs") or []) != NEEDS[rid]:
            bad.append(f"{rid}: needs {row.get('needs')}, expected {sorted(NEEDS[rid])}")
    mc = rows.get("mc_yield", {})
    if mc.get("criterion") != MC or not all(_eq(mc["criterion"][k], v) for k, v in MC.items()):
        bad.append(f"mc_yield criterion {mc.get('criterion')}, the brief's {MC}")
    if mc.get("natural_max") != MC_NATURAL_MAX or mc.get("type") != "count":
        bad.append(f"mc_yield natural_max {mc.get('natural_max')} type {mc.get('type')}")

    for rid, (side, value, unit, key) in BRIEF_STRETCH.items():
        row = rows.get(rid)
        if row is None:
            bad.append(f"stretch row {rid} missing")
            continue
        if row.get("kind") != "stretch" or row.get("gate") != "never" or row.get("unit") != unit \
                or row.get("key") != key:
            bad.append(f"{rid}: kind/gate/unit/key {row.get('kind')}/{row.get('gate')}/{row.get('unit')}/{row.get('key')}")
        _limit(bad, rid, row, side, value)
        if set(row.get("needs") or []) != NEEDS[rid]:
            bad.append(f"{rid}: needs {row.get('needs')}")
    for rid, (side, value) in BRIEF_SIGNOFF.items():
        row = {r["id"]: r for r in spec.get("signoff") or []}.get(rid)
        if row is None:
            bad.append(f"sign-off row {rid} missing")
            continue
        if row.get("kind") != "binding" or row.get("gate") != "now" or row.get("key") != rid:
            bad.append(f"{rid}: kind/gate/key")
        if (row.get("added_by") == "project") != (rid in SIGNOFF_ADDED_BY_PROJECT):
            bad.append(f"{rid}: added_by {row.get('added_by')!r}")
        _limit(bad, rid, row, side, value)
        if set(row.get("needs") or []) != NEEDS[rid]:
            bad.append(f"{rid}: needs {row.get('needs')}, expected {sorted(NEEDS[rid])}")
    for rid, (side, value, unit, key, views, corners, supplies) in PROJECT_BINDING.items():
        row = rows.get(rid)
        if row is None:
            bad.append(f"project row {rid} missing")
            continue
        if row.get("kind") != "binding" or row.get("added_by") != "project" or row.get("unit") != unit \
                or row.get("key") != key or row.get("gate") != "release":
            bad.append(f"{rid}: kind/added_by/unit/key/gate")
        _limit(bad, rid, row, side, value)
        if (row.get("views") or {}).get("binding") != views or (row.get("corners") or {}).get("binding") != corners \
                or row.get("supplies") != supplies:
            bad.append(f"{rid}: condition {row.get('views')} {row.get('corners')} {row.get('supplies')}")
    ring = {r["id"]: r for r in spec.get("signoff") or []}.get("ring", {})
    if ring.get("max_licon_gap_um") != RING_MAX_LICON_GAP_UM:
        bad.append(f"ring: max_licon_gap_um {ring.get('max_licon_gap_um')}, the project's {RING_MAX_LICON_GAP_UM}")
    binding = {r for r, row in rows.items() if row.get("kind") == "binding"}
    known = set(BRIEF_BINDING) | set(BRIEF_SIGNOFF) | set(PROJECT_BINDING)
    if binding != known:
        bad.append(f"binding rows outside the brief: {sorted(binding ^ known)}")
    stretch = {r for r, row in rows.items() if row.get("kind") == "stretch"}
    if stretch != set(BRIEF_STRETCH):
        bad.append(f"stretch rows {sorted(stretch)}")

    inv = {i["id"]: i for i in spec.get("inventory") or []}
    want = {i for ids in BRIEF_INVENTORY.values() for i in ids} | NEXT_RELEASE
    if set(inv) != want:
        bad.append(f"inventory differs from the brief: missing {sorted(want - set(inv))}, "
                   f"extra {sorted(set(inv) - want)}")
    for block, ids in BRIEF_INVENTORY.items():
        for i in ids & set(inv):
            if inv[i]["block"] != block or inv[i]["release"] != "first":
                bad.append(f"inventory {i}: block {inv[i]['block']!r} release {inv[i]['release']!r}")
    for i in NEXT_RELEASE & set(inv):
        if inv[i]["release"] != "next":
            bad.append(f"inventory {i} is the brief's next release")
    return bad


# ---- tests ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def spec():
    return yaml.safe_load(SPEC_FILE.read_text())


def test_spec_equals_the_brief(spec):
    assert mismatches(spec) == []


def _set_limit(spec: dict, rid: str, value) -> dict:
    s = copy.deepcopy(spec)
    row = _rows(s)[rid]
    (side,) = row["spec"]
    row["spec"][side] = value
    return s


# eased (and tightened) by one small step on every limit: each must fail
def _steps():
    out = []
    for table in (BRIEF_BINDING, BRIEF_STRETCH, BRIEF_SIGNOFF, PROJECT_BINDING):
        for rid, (side, value, *_) in table.items():
            if isinstance(value, bool):
                out.append((rid, not value))
            elif isinstance(value, int):
                out += [(rid, value + 1), (rid, value - 1)]
            else:
                step = 0.01 * max(abs(value), 1.0) * (0.1 if value != 0 else 1)
                out += [(rid, value + step), (rid, value - step)]
    return out


@pytest.mark.parametrize("rid,value", [("leq_min_nH", 41.0), ("srf_GHz", 0.99), ("leq_max_nH", 79.0),
                                       ("rloss_tune_low", -9.0), ("idd_mA", 4.1), ("mc_yield", 37)])
def test_planted_eased_limit_fails(spec, rid, value):
    assert mismatches(_set_limit(spec, rid, value))


@pytest.mark.parametrize("rid,value", _steps(), ids=[f"{r}={v}" for r, v in _steps()])
def test_every_limit_moved_one_step_fails(spec, rid, value):
    assert mismatches(_set_limit(spec, rid, value))


@pytest.mark.parametrize("mutate", [
    lambda s: s["electrical_parameters"][0].update(changed_from_brief="a reason"),
    lambda s: s["electrical_parameters"][0].update(spec={"minimum": 40.0}),          # side swapped
    lambda s: s["electrical_parameters"][0].update(unit="uH"),
    lambda s: s["conditions"]["corners"]["binding"].remove("ss"),
    lambda s: s["conditions"]["corners"]["binding"].append("ll"),
    lambda s: s["conditions"].update(supplies=["1.8", "1.6"]),
    lambda s: s["conditions"].update(temperature_C=25),
    lambda s: s["conditions"]["views"].update(binding=["pex_c"]),
    lambda s: s["conditions"]["views"].update(binding=["sch_par"]),
    lambda s: s["conditions"]["views"]["binding"].append("sch_par"),
    lambda s: s["conditions"]["views"]["reported"].remove("sch_par"),
    lambda s: s["conditions"]["views"]["binding"].append("pex_rc"),
    lambda s: s["conditions"]["extraction"].update(ss="c_nom"),
    lambda s: _rows(s)["mc_yield"]["criterion"].update(rloss_abs_max_ohm=2.5),
    lambda s: _rows(s)["mc_yield"]["criterion"].update(seeds=41),
    lambda s: _rows(s)["mc_yield"].update(supplies=["1.8"]),
    lambda s: _rows(s)["srf_GHz"].update(needs=[]),
    lambda s: _rows(s)["port_stable"].pop("added_by"),
    lambda s: s["inventory"].pop(),
    lambda s: s.update(PDK="nokit"),
    lambda s: _rows(s)["ring"].update(max_licon_gap_um=1.05),
    lambda s: _rows(s)["area_outline"].pop("added_by"),
    lambda s: _rows(s)["lvs"].update(needs=[]),
    lambda s: _rows(s)["model_agreement_pct"]["corners"].update(binding=["ss"]),
], ids=["changed-from-brief", "side-swapped", "unit", "corner-dropped", "corner-added", "supply",
        "temperature", "binding-view", "sch-par-binding-instead", "sch-par-binding-too",
        "sch-par-not-reported", "binding-view-twice", "extraction-pair", "mc-rloss", "mc-seeds", "mc-supply",
        "srf-needs-nothing", "stability-not-marked", "inventory-item-dropped", "pdk", "licon-gap-eased",
        "area-check-not-marked", "lvs-without-the-layout", "model-row-corner"])
def test_planted_condition_change_fails(spec, mutate):
    s = copy.deepcopy(spec)
    mutate(s)
    assert mismatches(s)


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
    for p in TRIM_PINS:
        assert pins[p]["type"] == "trim" and pins[p]["bench_value"]["kind"] == "trim"
    for p in CONTROL_PINS:
        assert pins[p]["type"] == "control" and pins[p]["bench_value"]["kind"] == "band"
    for p in SINK_PINS:
        assert pins[p]["type"] == "bias" and pins[p]["bench_value"]["kind"] == "sink"
    design = yaml.safe_load((REPO / "design" / "gyrator_core.yaml").read_text())
    assert set(design["pins"]) == PINS, "spec pins and the design's subckt pins differ"
    assert pins["vdd"]["Vmin"] == min(SUPPLIES_V) and pins["vdd"]["Vmax"] == max(SUPPLIES_V)


def test_reported_rows(spec):
    rows = [r for r in _rows(spec).values() if r["key"] in REPORTED_KEYS]
    assert {r["key"] for r in rows} == REPORTED_KEYS
    for r in rows:
        assert r["kind"] == "reported" and r["gate"] == "never" and "spec" not in r
