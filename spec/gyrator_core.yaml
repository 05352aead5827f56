# prairie-gyrator: gyrator_core datasheet (efabless CACE-datasheet flavour).
#
# The single source of every limit for the gyrator-C active inductor core.
# Read by pgflow/spec.py (the checker, the unmet list and build/gyrator_core/datasheet.md)
# and by the benches.  tests/test_spec_vs_brief.py compares it with the brief's figures,
# which that test writes out by hand: every limit, side, unit, corner, supply, temperature
# and corner/extraction pair equals the brief's.  A limit never moves.
#
# It also holds the INVENTORY: every row, block, bench, view and planted fault of the brief,
# each with the tests that prove it built.  The checker prints ONE list: binding rows not
# met, then every inventory item not yet built (grouped by block), then the next release.
#
# Row schema (electrical_parameters and signoff):
#   id          unique name of the row
#   name        what it is, in words
#   kind        binding  - on the UNMET BINDING ROWS list until met at every binding condition
#               stretch  - measured and printed, gates nothing
#               reported - informational figure without a limit, gates nothing
#   unit        unit of the figure and of the limit
#   type        real (default) | count (integer, e.g. violations, seeds) | boolean
#   spec        minimum: x  and/or  maximum: x  (passes when figure >= minimum, <= maximum);
#               equals: true for boolean rows.  Limits are inclusive.
#   brief       the brief's figure, printed beside the limit (text, never parsed)
#   key         name of the measured figure in build/gyrator_core/figures.json
#   scope       condition (default): figures[view][corner][supply][key]
#               signoff: figures["signoff"][key]      layout: figures[key]
#   views       {binding: [...], reported: [...]} (condition rows only; default from conditions)
#   corners     {binding: [...], reported: [...]} override of conditions.corners
#   supplies    list of supply keys, override of conditions.supplies
#   at          the operating point / code the figure is taken at
#   needs       inventory ids that must be built before the row is measured at its condition;
#               until then the row reads "not yet measured at its condition" (each view's figure
#               follows: pex_rc first, then sch_par, pex_c, schematic; a target out of reach as
#               'not reached' with the best figure and its code) and stays on the list
#   natural_max (count rows) the largest count that can exist (e.g. 40 of 40 seeds); a count
#               above it, or below 0, is an impossible figure and fails the checker
#   added_by    project - a row the project added to the brief (printed as such)
#   gate        now     - a miss fails `python -m pgflow.spec` (and `make spec`) today
#               release - a miss fails only with --release or `released: true` below
#               never   - stretch and reported rows
#
# Worst case: a minimum-limit row takes the smallest figure over its binding
# views x corners x supplies, a maximum-limit row the largest.

name: gyrator_core
description: Tunable gyrator-C active inductor core (1-port, grounded at vss)
PDK: sky130A
cace_format: "prairie-gyrator datasheet 1 (CACE flavour, checked by pgflow.spec)"

# Before the first release performance misses are listed but do not fail the checker.
# Set to true at the first release: then every binding row on the list fails it.
released: false

authorship:
  designer: prairie-gyrator lead
  company: prairie-gyrator
  creation_date: 2026-12-16
  license: Apache-2.0

# --------------------------------------------------------------------------------------
pins:
  in:
    description: Inductive port; the other terminal of the port is vss
    direction: inout
    type: signal
    other_terminal: vss
  vdd:
    description: Positive supply
    direction: inout
    type: power
    Vmin: 1.62
    Vmax: 1.8
  vss:
    description: Ground, the port's return
    direction: inout
    type: ground
  # Bias, trim and band pins are driven by the bench through a bias emulation
  # (tests/cases/bias_emulation.spice, rendered by sim/gyrator_core/dut.py): ideal currents into
  # one-finger replicas of the core's own devices, as the bias block will do later.  `current` is
  # the core device's total current the replica is scaled to.  The bias lines vb2 and vbp are
  # decoupled inside the core (MOS caps MCB2, MCBP); an optional `bypass: <F>` would add an ideal
  # bench capacitor from the pin to its replica's rail.
  vbn1:
    description: Gate bias of M1 (through RB1), NMOS mirror
    direction: input
    type: bias
    bench_value: {kind: mirror, device: M1, current: 600.0e-6, unit: A, status: design}
  vbn6:
    description: Gate bias of M6 (through RB6), NMOS mirror; sets the feedback-stack current
    direction: input
    type: bias
    bench_value: {kind: mirror, device: M6, current: 520.0e-6, unit: A, status: design}
  vb2:
    description: Gate of the cascode M2; puts V1 at v1 above an M2 replica carrying I1
    direction: input
    type: bias
    bench_value: {kind: level, device: M2, current: 600.0e-6, v1: 0.30, unit: V, status: design}
  vbp:
    description: PMOS mirror gate of MP2 and MPI (the width ratio sets the port current)
    direction: input
    type: bias
    bench_value: {kind: mirror, device: MP2, current: 800.0e-6, unit: A, status: design}
  vg3:
    description: Gate reference of the follower M3 (through RB3); sets V2 = vg3 + VSG3
    direction: input
    type: bias
    bench_value: {kind: voltage, value: 0.50, unit: V, status: design}
  vtn:
    description: Trim reference, NMOS (MTN draws the trim current out of v3, trim > 0)
    direction: input
    type: trim
    bench_value: {kind: trim, device: MTN, unit: A, status: design}
  vtp:
    description: Trim reference, PMOS (MTP feeds the trim current into v3, trim < 0)
    direction: input
    type: trim
    bench_value: {kind: trim, device: MTP, unit: A, status: design}
  band:
    description: Band select, active high (vdd = band 2, MPIB's extra M7 current on through the switch MSWB; vss = band 1)
    direction: input
    type: control
    bench_value: {kind: band, band2_at: vdd, unit: V, status: design}
  ibb:
    description: Band-2 reference current sink (the bias block sinks it through MSWB from the diode MRB)
    direction: input
    type: bias
    bench_value: {kind: sink, current: 50.0e-6, model: nfet_01v8, W: 4.0, L: 0.5, unit: A, status: design}

# --------------------------------------------------------------------------------------
conditions:
  temperature_C: 27
  # Supply keys exactly as written in figures.json.
  supplies: ["1.8", "1.62"]
  corners:
    binding: [tt, ss, ff]          # process corners every binding row must meet
    reported: [ll, hh]             # MiM / resistor corners (tt FETs, low / high R and C): reported only
  # sky130.lib.spice section used for each corner, and the mismatch twin for Monte Carlo.
  model_lib: {tt: tt, ss: ss, ff: ff, ll: ll, hh: hh}
  mismatch_lib: {tt: tt_mm, ss: ss_mm, ff: ff_mm}
  # Which extraction goes with which corner in the binding view: Magic's R+C extraction has no
  # RC corners, so every corner pairs with the nominal R+C netlist, written out explicitly.
  extraction: {tt: rc_nom, ss: rc_nom, ff: rc_nom, ll: rc_nom, hh: rc_nom}
  views:
    binding: [pex_rc]              # limits bind on the R+C extraction (series R adds into Rloss)
    # printed beside, never gate: the parasitic-annotated schematic (sch_par, added by the project:
    # the schematic with lumped R per device terminal and C per net reduced from the extractions),
    # the C-only extraction and the pre-layout figures; the list prints pex_rc, sch_par, pex_c,
    # schematic in that order
    reported: [sch_par, pex_c, schematic]
  frequency_MHz: 100               # the frequency of every "at 100 MHz" figure

# --------------------------------------------------------------------------------------
electrical_parameters:

  # ---- binding: tuning range (need the tuning banks) --------------------------------
  - id: leq_min_nH
    name: Leq at 100 MHz, smallest over the tuning codes (tunable down to)
    kind: binding
    unit: nH
    spec: {maximum: 40}
    brief: "Leq at 100 MHz tunable down to <= 40 nH"
    key: leq_min_nH
    at: code giving the smallest Leq, Rloss code free
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: release

  - id: leq_max_nH
    name: Leq at 100 MHz, largest over the tuning codes (tunable up to)
    kind: binding
    unit: nH
    spec: {minimum: 80}
    brief: "Leq at 100 MHz tunable up to >= 80 nH"
    key: leq_max_nH
    at: code giving the largest Leq, Rloss code free
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: release

  - id: rloss_tune_low
    name: Rloss at 100 MHz, lowest over the tuning codes (tunable down to)
    kind: binding
    unit: ohm
    spec: {maximum: -10}
    brief: "Rloss tunable down to <= -10 ohm"
    key: rloss_low_ohm
    at: code giving the lowest Rloss
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: release

  - id: rloss_tune_high
    name: Rloss at 100 MHz, highest over the tuning codes (tunable up to)
    kind: binding
    unit: ohm
    spec: {minimum: 10}
    brief: "Rloss tunable up to >= +10 ohm"
    key: rloss_high_ohm
    at: code giving the highest Rloss
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: release

  - id: leq_shift_c2_pct
    name: Leq change at 100 MHz across the C2 (Rloss) bank range
    kind: binding
    unit: "%"
    spec: {maximum: 10}
    brief: "Leq moves <= 10 % across the C2 range at 100 MHz"
    key: leq_shift_c2_pct
    at: every Leq code, C2 swept over its range; the largest shift
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder, core_c2_invariance_bench]
    gate: release

  # ---- binding: SRF at the largest Leq, Idd at the code drawing the most ---------------
  # Every condition row binds on the R+C extraction of the redesigned core with its banks: until
  # the layout (core_layout) and the banks exist each row reads "not yet measured at its
  # condition", with each view's figure at continuous codes (sim/gyrator_core/maps.py) after it:
  # the R+C extraction's first (or 'not reached' with the best figure and its code), then sch_par,
  # the C-only extraction and the schematic.
  - id: srf_GHz
    name: Self-resonant frequency at the largest Leq
    kind: binding
    unit: GHz
    spec: {minimum: 1.0}
    brief: "SRF >= 1 GHz at the largest Leq"
    key: srf_GHz
    at: largest-Leq code (80 nH target), Rloss 0 and +10 ohm, the lower
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: release

  - id: idd_mA
    name: Supply current of the core from vdd, every branch (bias replicas included)
    kind: binding
    unit: mA
    spec: {maximum: 4}
    brief: "supply current <= 4 mA"
    key: idd_mA
    at: the band / trim code drawing the most at each condition
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: release

  # ---- binding: Monte Carlo yield ---------------------------------------------------
  - id: mc_yield
    name: Mismatch seeds that reach a code pair with |Rloss| <= 2 ohm and Leq = 60 nH +- 5 %
    kind: binding
    unit: seeds
    type: count
    spec: {minimum: 38}
    brief: ">= 38 of 40 seeds reach |Rloss| <= 2 ohm and Leq within 5 % of 60 nH (1.62 V, mismatch)"
    key: mc_pass_seeds
    supplies: ["1.62"]
    at: 1.62 V, mismatch models (conditions.mismatch_lib), best code pair per seed
    criterion:
      seeds: 40
      rloss_abs_max_ohm: 2
      leq_target_nH: 60
      leq_tol_pct: 5
      seed_base: 1            # fixed seeds 1..40
    natural_max: 40           # no more seeds than were run
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder, monte_carlo]
    gate: release

  # ---- binding, added by the project ------------------------------------------------
  - id: port_stable
    name: Port stable at every code with Rloss >= 0 (no right-half-plane pole of Zin with the port open, nor of 1/(Zin + 50 ohm))
    kind: binding
    added_by: project
    unit: pass
    type: boolean
    spec: {equals: true}
    brief: "added by the project: the port is stable (no RHP pole, open or into 50 ohm) at every code with Rloss >= 0"
    key: port_stable
    at: every C1/C2 code with Rloss >= 0, port open and into 50 ohm
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder, core_stability_bench]
    gate: release

  # ---- binding, added by the project: the hand analysis must predict the schematic ------
  # analysis/core_model.py (gds, gmb, node capacitances, gm/ID tables with their VDS axis) against the
  # schematic at tt 1.8 V at the design's operating points (maps.json: the 40/60/80 nH codes at Rloss
  # -10/0/+10 ohm): the worst relative difference of Leq, Rloss (over max(|Rloss|, 10 ohm)) and the
  # floating-capacitor mode pole (analysis/core_model_vs_schematic.py; a C1 x C2 grid is printed beside).
  - id: model_agreement_pct
    name: Small-signal model against the schematic (Leq, Rloss, mode pole), worst difference
    kind: binding
    added_by: project
    unit: "%"
    spec: {maximum: 20}
    brief: "added by the project (issue 6): the hand model predicts the schematic within 20 %"
    key: model_vs_schematic_pct
    views: {binding: [schematic], reported: []}
    corners: {binding: [tt], reported: [ss, ff]}   # ss, ff printed when measured
    supplies: ["1.8"]
    at: the 40/60/80 nH codes at Rloss -10/0/+10 ohm, tt 1.8 V
    needs: []
    gate: release

  # ---- stretch: measured only, gate nothing -----------------------------------------
  - id: srf_stretch_GHz
    name: Self-resonant frequency at the largest Leq (stretch)
    kind: stretch
    unit: GHz
    spec: {minimum: 2.0}
    brief: "stretch: SRF >= 2 GHz"
    key: srf_GHz
    at: largest-Leq code
    needs: [core_layout, c1_bank, c2_bank, nfet_switches, decoder]
    gate: never

  - id: area_mm2
    name: Core area (bounding box of the core cell)
    kind: stretch
    unit: mm2
    spec: {maximum: 0.05}
    brief: "stretch: core area <= 0.05 mm2"
    key: area_mm2
    scope: layout
    needs: [core_layout]
    gate: never

  - id: p5pct_dBm
    name: Input level at the port giving a 5 % Leq shift at 100 MHz
    kind: stretch
    unit: dBm
    spec: {minimum: -10}
    brief: "stretch: input level for a 5 % Leq shift >= -10 dBm"
    key: p5pct_dBm
    at: fixed code, 50 ohm source available power
    needs: [core_layout, core_input_level_bench]
    gate: never

  # ---- reported: no limit ----------------------------------------------------------
  - id: model_grid_pct
    name: Small-signal model against the schematic on a C1 x C2 grid (both trims), worst difference
    kind: reported
    unit: "%"
    brief: "not in the brief: the hand model's reach beyond the operating points, printed for the designer"
    key: model_vs_schematic_grid_pct
    views: {binding: [schematic], reported: []}
    corners: {binding: [tt], reported: [ss, ff]}
    supplies: ["1.8"]
    at: C1 0.75-3.5 pF x C2 0.1-1.0 pF, trim 0 and nominal
    needs: []
    gate: never

  - id: mc_extra_seeds
    name: Mismatch seeds of a second draw by mc_yield's criterion, passing / undecided (pole fit and kick part, no finer method settled it) / failing
    kind: reported
    type: count
    unit: seeds
    brief: "not in the brief: 80 more seeds (20261217..20261296) by the mc_yield criterion, a reported score that gates nothing"
    key: mc_extra_seeds
    counts: [pass, undecided, fail]   # figures mc_extra_seeds_pass / _undecided / _fail, summing to natural_max
    natural_max: 80
    on_list: true
    draw: {first: 20261217, seeds: 80}   # sim/gyrator_core/mc.py --extra runs exactly these (make mc-extra)
    views: {binding: [schematic], reported: []}
    corners: {binding: [tt], reported: []}
    supplies: ["1.62"]
    at: 1.62 V, mismatch models, the mc_yield criterion and code, seeds 20261217..20261296
    needs: []
    gate: never

# --------------------------------------------------------------------------------------
# Sign-off rows (as the efabless template's physical parameters): gate now.
signoff:
  - id: drc_klayout
    name: KLayout DRC violations (sky130A kit deck)
    kind: binding
    unit: count
    type: count
    spec: {maximum: 0}
    brief: "DRC clean"
    key: drc_klayout
    scope: signoff
    needs: [core_layout]
    gate: now

  - id: drc_magic
    name: Magic DRC violations (drc(full))
    kind: binding
    unit: count
    type: count
    spec: {maximum: 0}
    brief: "DRC clean"
    key: drc_magic
    scope: signoff
    needs: [core_layout]
    gate: now

  - id: lvs
    name: LVS layout vs schematic (Netgen)
    kind: binding
    unit: match
    type: boolean
    spec: {equals: true}
    brief: "LVS clean"
    key: lvs
    scope: signoff
    needs: [core_layout]
    gate: now

  - id: ring
    name: Guard / substrate ring check
    kind: binding
    unit: pass
    type: boolean
    spec: {equals: true}
    brief: "ring check passes"
    key: ring
    scope: signoff
    max_licon_gap_um: 1.0     # the longest licon-free stretch of a guard ring (pgflow/ringcheck.py)
    # cells whose ring check also needs ONE guard ring around the whole cell (the core's outer ring)
    outer_ring_cells: [gyrator_core_active, gyrator_core_tw]
    needs: [core_layout]
    gate: now

  - id: area_outline
    name: Sign-off area (KLayout bounding box of the top cell) equals the layout generator's own outline
    kind: binding
    added_by: project
    unit: match
    type: boolean
    spec: {equals: true}
    brief: "added by the project: the area figure checked against an independent measure"
    key: area_outline
    scope: signoff
    needs: [core_layout]
    gate: now

# --------------------------------------------------------------------------------------
# INVENTORY: every row, block, bench, view and planted fault of the brief.
#   id       unique; rows name these in `needs`
#   block    the group the list prints it under
#   item     what it is, in the brief's words where it has them
#   release  first (this release) | next (the brief's "next release": listed, marked, gates nothing)
#   proof    pytest node ids (a test function stands for all its parametrised cases).  The item
#            is BUILT only when every proof test has run and passed in the recorded test results
#            (build/test_results.json, written by every pytest session).  An empty proof means
#            not built yet.  Removing a proof, or its test failing, puts the item back on the list.
inventory:
  # ---- (1) hand analysis as code ---------------------------------------------------------
  - id: hand_symbolic_zin
    block: hand analysis
    item: symbolic Zin of the ideal network; eqs. 2-5 as identities
    release: first
    proof:
      - tests/test_hand_analysis.py::test_eq2_eq3_are_identities
      - tests/test_hand_analysis.py::test_eq4_leq_identity
      - tests/test_hand_analysis.py::test_eq5_rloss_identity_with_k_1
  - id: hand_ngspice_check
    block: hand analysis
    item: eqs. 2-5 checked in ngspice (ideal netlist vs symbolic Zin)
    release: first
    proof: [tests/test_hand_analysis.py::test_ngspice_agrees_with_symbolic]
  - id: hand_gmid_sizing
    block: hand analysis
    item: gm/ID sizing from the committed tables, checked against the devices alone
    release: first
    proof:
      - tests/test_gmid_table.py::test_vds_table_matches_independent_measurement
      - tests/test_gmid_table.py::test_vds_gate_at_its_limit
      - tests/test_gmid_table.py::test_vds_table_covers_the_core
      - tests/test_hand_analysis_v2.py::test_hand_op_is_self_consistent
      - tests/test_hand_analysis_v2.py::test_model_fets_use_the_vds_tables
  - id: hand_k_fit
    block: hand analysis
    item: K of eq. 5 fitted (per C1 and overall, beside the paper's 0.3-0.4)
    release: first
    proof:
      - tests/test_kfit.py::test_flow_k_fit_json
      - tests/test_kfit.py::test_recovers_k_per_c1
      - tests/test_kfit.py::test_recovers_k_overall
      - tests/test_kfit.py::test_tolerance_gate
      - tests/test_kfit.py::test_gm_slope_check_gate

  # ---- (2) the inductor core, its benches, its layout --------------------------------------
  - id: core_schematic
    block: inductor core
    item: xschem schematic of the core, netlists for LVS and simulation
    release: first
    proof:
      - tests/test_gyrator_core_schematic.py::test_lvs_netlist_is_the_yaml
      - tests/test_gyrator_core_schematic.py::test_sim_netlist_is_the_yaml
      - tests/test_gyrator_core_schematic.py::test_signal_nets_are_wired_and_named_once
      - tests/test_gyrator_core_schematic.py::test_drawing_check_passes_the_committed_drawing
      - tests/test_flow_gyrator_core.py::test_step_ran
  - id: core_layout
    block: inductor core
    item: "full layout of the redesigned core (isolated p-wells, matched pairs), both DRC decks clean, LVS unique with properties, guard ring checked, R+C extraction holding every row (issue 7; the fixed-code core's layout is kept as the sign-off gates' test cell gyrator_core_v1)"
    release: first
    # Not built while the R+C extraction does not hold the rows (figures.json pex_rc / pex_c beside the
    # rows; analysis/attempts/).  Drawn and signed off: layout/gyrator_core_active.py with both DRC
    # decks 0, LVS unique with properties, the rings and the outer guard ring, C-only and R+C
    # extraction wrapped with C1/C2 and the p-wells' junctions -- tests/test_gyrator_core_active_layout.py,
    # tests/test_isowell.py, tests/test_postlayout.py, tests/test_warm_maps.py.
    proof: []
  - id: core_zin_benches
    block: inductor core
    item: Zin benches (Leq, Rloss at 100 MHz, SRF, Idd) on schematic, C-only and R+C views, each figure against an independent method
    release: first
    proof:
      - tests/test_flow_gyrator_core.py::test_maps_cover_every_binding_condition
      - tests/test_flow_gyrator_core.py::test_every_map_figure_agrees_with_its_second_method
      - tests/test_maps.py::test_tolerance_just_past_fails_just_inside_passes
      - tests/test_maps.py::test_factor_2_swapped_sign_and_missing_twin_fail
      - tests/test_maps.py::test_min_for_max_is_caught
      - tests/test_maps.py::test_alter_equals_instance_parameters_on_the_real_netlist
      - tests/test_warm_maps.py::test_post_layout_views_are_reported
  - id: core_c2_invariance_bench
    block: inductor core
    item: "bench: Leq invariance over the whole C2 range at every C1 code"
    release: first
    proof:
      - tests/test_maps.py::test_invariance_line
      - tests/test_maps.py::test_invariance_interior_extreme_counts
      - tests/test_flow_gyrator_core.py::test_maps_cover_every_binding_condition
  - id: core_input_level_bench
    block: inductor core
    item: "bench: input-level sweep at 100 MHz (Leq against incident power, the 5 % point)"
    release: first
    proof:
      - tests/test_input_level.py::test_flow_input_level_json
      - tests/test_input_level.py::test_p5_interpolates_to_the_known_point
      - tests/test_input_level.py::test_p5_threshold
      - tests/test_input_level.py::test_level_fourier_known_inductance
      - tests/test_input_level.py::test_ac_check_gate
  - id: core_stability_bench
    block: inductor core
    item: "bench: port stability, open and into 50 ohm, by a pole fit and a transient kick that agree"
    release: first
    proof:
      - tests/test_stability.py::test_known_answer_both_methods
      - tests/test_stability.py::test_kick_limit
      - tests/test_stability.py::test_runaway_limit
      - tests/test_stability.py::test_fit_finds_the_pole_side
      - tests/test_stability.py::test_core_schematic_both_methods_agree
      - tests/test_maps.py::test_port_stable_needs_every_verdict_by_both_methods

  # ---- (3) C1/C2 banks -------------------------------------------------------------------
  - id: c1_bank
    block: C1/C2 banks
    item: C1 bank of cap_mim_m3_1 units with nfet switches (sets Leq)
    release: first
    proof: []
  - id: c2_bank
    block: C1/C2 banks
    item: C2 bank of cap_mim_m3_1 units with nfet switches (sets Rloss)
    release: first
    proof: []
  - id: mim_array_cc
    block: C1/C2 banks
    item: common-centroid MiM array with dummies
    release: first
    proof: []
  - id: mim_array_ring
    block: C1/C2 banks
    item: guard ring around the MiM array, verified by the ring check
    release: first
    proof: []
  - id: nfet_switches
    block: C1/C2 banks
    item: nfet switches of the banks (on-resistance and off-capacitance in the benches)
    release: first
    proof: []
  - id: decoder
    block: C1/C2 banks
    item: decoder keeping C1/C2 constant across C1 codes
    release: first
    proof: []

  # ---- (4) constant-gm bias ---------------------------------------------------------------
  - id: cgm_bias
    block: constant-gm bias
    item: constant-gm bias (pnp_05v5, res_xhigh_po) replacing the bench's bias emulation
    release: first
    proof: []
  - id: bias_startup
    block: constant-gm bias
    item: start-up circuit of the bias
    release: first
    proof: []
  - id: bias_startup_bench
    block: constant-gm bias
    item: "bench: bias start-up (supply ramps, every corner)"
    release: first
    proof: []

  # ---- (5) second-order bandpass top ------------------------------------------------------
  - id: bp_gm_input
    block: bandpass top
    item: gm input stage
    release: first
    proof: []
  - id: bp_mim_tank
    block: bandpass top
    item: MiM tank capacitor with the inductor
    release: first
    proof: []
  - id: bp_probe_buffer
    block: bandpass top
    item: source-follower probe buffer
    release: first
    proof: []
  - id: bp_top
    block: bandpass top
    item: the bandpass top assembled (gm input, inductor, MiM tank, buffer), schematic and layout
    release: first
    proof: []
  - id: bp_f0_q_sweeps
    block: bandpass top
    item: "bench: f0 and Q code sweeps"
    release: first
    proof: []
  - id: bp_tran_startup
    block: bandpass top
    item: "bench: transient start-up at the most negative Rloss code"
    release: first
    proof: []

  # ---- (6) hand-over views ----------------------------------------------------------------
  - id: symbol_core
    block: hand-over views
    item: xschem symbol of the core, pins in the netlist order
    release: first
    proof:
      - tests/test_gyrator_core_schematic.py::test_symbol_pins_in_yaml_order
      - tests/test_gyrator_core_schematic.py::test_symbol_instance_netlists_in_yaml_order
  - id: symbol_top
    block: hand-over views
    item: xschem symbol of the bandpass top
    release: first
    proof: []
  - id: lef
    block: hand-over views
    item: LEF written by the project's own script
    release: first
    proof: []
  - id: veriloga_model
    block: hand-over views
    item: Verilog-A R + jwL parallel C model compiled by OpenVAF
    release: first
    proof: []
  - id: veriloga_matched
    block: hand-over views
    item: the Verilog-A model matched to the extracted .ac
    release: first
    proof: []
  - id: datasheet_core
    block: hand-over views
    item: datasheet of the core (every row per view, sign-off, Pass/Fail)
    release: first
    proof: [tests/test_flow_gyrator_core.py::test_spec_checker_gates]
  - id: datasheet_top
    block: hand-over views
    item: datasheet of the bandpass top (pins, conditions, every row, DRC/LVS/area)
    release: first
    proof: []

  # ---- Monte Carlo -------------------------------------------------------------------------
  - id: monte_carlo
    block: Monte Carlo
    item: mismatch Monte Carlo, 40 fixed seeds in CI
    release: first
    proof:
      - tests/test_mc.py::test_flow_mc_json
      - tests/test_mc.py::test_fresh_process_tells_seeds_apart
      - tests/test_mc.py::test_seed_gate_rloss
      - tests/test_mc.py::test_seed_gate_leq
      - tests/test_mc.py::test_resim_gate_leq
      - tests/test_mc.py::test_resim_gate_rloss
      - tests/test_mc.py::test_stability_of_known_answer
      - tests/test_mc.py::test_methods_that_part_leave_the_seed_undecided
      - tests/test_mc.py::test_the_finer_method_settles_both_orders
      - tests/test_stability_fine.py::test_known_answer_settled
  - id: make_yield
    block: Monte Carlo
    item: "`make yield`: the same with more seeds"
    release: first
    proof:
      - tests/test_mc.py::test_make_yield_more_seeds_same_code

  # ---- planted faults, each against its named check ---------------------------------------
  - id: fault_m7_half_rloss_range
    block: planted faults
    item: M7 W halved fails the Rloss-range row
    release: first
    proof: []
  - id: fault_m7_half_lvs
    block: planted faults
    item: M7 W halved fails LVS (property error)
    release: first
    proof:
      - tests/test_gyrator_core_active_layout.py::test_fault_m7_half_w_fails_lvs_as_a_property_error
  - id: fault_m5_open_invariance
    block: planted faults
    item: M5 drain opened fails the invariance row
    release: first
    proof: []
  - id: fault_m5_open_lvs
    block: planted faults
    item: M5 drain opened fails LVS
    release: first
    proof:
      - tests/test_gyrator_core_active_layout.py::test_fault_m5_drain_open_fails_lvs
  - id: fault_c2_short_rloss_range
    block: planted faults
    item: a C2 unit shorted fails the Rloss-range row
    release: first
    proof: []
  - id: fault_c2_short_lvs
    block: planted faults
    item: a C2 unit shorted fails LVS
    release: first
    proof: []
  - id: fault_mim_spacing_array_drc
    block: planted faults
    item: a MiM spacing cut in the array fails DRC
    release: first
    proof: []
  - id: fault_decoder_swap_invariance
    block: planted faults
    item: the decoder mapping swapped fails the invariance row
    release: first
    proof: []
  - id: fault_ring_missing_core
    block: planted faults
    item: the guard ring missing around the core fails the ring check
    release: first
    proof:
      - tests/test_gyrator_core_active_layout.py::test_fault_outer_ring_removed_fails_the_ring_check
      - tests/test_gyrator_core_active_layout.py::test_fault_outer_ring_gapped_fails_the_ring_check
  - id: fault_ring_missing_mim_array
    block: planted faults
    item: the guard ring missing around the MiM array fails the ring check
    release: first
    proof: []

  # ---- next release (the brief's; listed and marked, not part of this release) -------------
  - id: varactor_tuning
    block: next release
    item: varactor tuning with series DC blocks
    release: next
    proof: []
  - id: negative_capacitance_converter
    block: next release
    item: a tunable negative-capacitance converter
    release: next
    proof: []
  - id: four_transistor_peer
    block: next release
    item: the four-transistor two-loop peer
    release: next
    proof: []

# --------------------------------------------------------------------------------------
# FINDS: faults found in files the project cannot change (the tools, the kit), each with what the
# flow does about it.  Printed at the end of THE ONE LIST; they gate nothing (pgflow/spec.py Find).
finds:
  - id: magic_extresist_double_count
    where: "Magic 8.3.629 extresist / ext2spice (Magic issue 550, open)"
    what: "each coupling capacitor of a net split into sub-nodes is added again as capacitance to the substrate while the coupling capacitor is kept (where the net is renamed, the coupling is dropped instead); on gyrator_core_active it put the SRF at 0.54-0.76 GHz instead of 1.01-1.41 GHz at the schematic's codes"
    handling: "pgflow/pex.py rebuilds the R+C netlist's capacitance from the C-only extraction (tests/test_pex_capacitance.py)"
  - id: magic_mim_overlap
    where: "Magic 8.3.629 C extraction, sky130A.tech (metal4 over metal3 overlap, 84.03 aF/um2)"
    what: "inside each cap_mim_m3_1 the met4 strap over the met3 bottom plate is extracted as a coupling capacitor in parallel with the MiM model (about 215 fF, 4.3 %, on each 5 pF coupling capacitor of the core)"
    handling: "none yet: it stays in pex_c, pex_rc and sch_par (a coupling capacitor 4.3 % larger); the banks issue must count it once for the C1 / C2 units"
  - id: ngspice_include_all_spice
    where: "ngspice-45 with libs.tech/combined/sky130.lib.spice"
    what: "a deck that .include's a netlist from a folder holding a file named all.spice loads that file as the kit's own all.spice (the kit includes it by a relative name): 'redefinition of .subckt ..., ignored' and the wrong circuit simulated"
    handling: "no flow file is named all.spice; noted here for anyone naming run outputs"
  - id: ngspice_pw2dn_transient
    where: "ngspice-45 with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (series resistance ~1e-11 ohm)"
    what: "on a wrapped view with the wells' junctions the kick's transient stops at the kick's edge ('Timestep too small', KLU and Sparse; KLU alone also 'out of memory' without the junctions), and KLU's port current in the AC bench carries 1e-8..5e-7 relative noise"
    handling: "on wrapped views the second stability method is the voltage-driven bench's pole fit, solved with Sparse (sim/gyrator_core/maps.py, mc.py)"
