# prairie-gyrator: gyrator_core datasheet (efabless CACE-datasheet flavour).
#
# The single source of every limit for the gyrator-C active inductor core.
# Read by pgflow/spec.py (the checker, the unmet list and build/gyrator_core/datasheet.md)
# and by the benches.  tests/test_spec_vs_brief.py compares it with the brief's figures,
# which that test writes out by hand: change a limit here only together with a
# `changed_from_brief:` reason (at most a factor 2 from the brief).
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
#   needs       what must exist before the row can be measured (banks, mc); empty = measurable now
#   gate        now     - a miss fails `python -m pgflow.spec` (and `make spec`) today
#               release - a miss fails only with --release or `released: true` below
#               never   - stretch and reported rows
#   changed_from_brief  (optional) written reason when a limit differs from the brief (<= factor 2)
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
  # Bias pins are driven by the bench through a bias emulation (tests/cases/bias_emulation.spice):
  # ideal currents into one-finger replicas of the core's own devices, as the bias block will
  # do later.  `current` is the core device's total current the replica is scaled to.
  vbn1:
    description: Gate bias of M1 (through RB1), NMOS mirror
    direction: input
    type: bias
    bench_value: {kind: mirror, device: M1, current: 675.0e-6, unit: A, status: design}
  vbn6:
    description: Gate bias of M6 (through RB6), NMOS lvt mirror; sets the feedback-cascode current
    direction: input
    type: bias
    bench_value: {kind: mirror, device: M6, current: 550.0e-6, unit: A, status: design}
  vb2:
    description: Gate of the cascode M2; puts V1 at v1 above an M2 replica carrying I1
    direction: input
    type: bias
    bench_value: {kind: level, device: M2, current: 500.0e-6, v1: 0.60, unit: V, status: design}
  vbc:
    description: Gate of the port cascode M8
    direction: input
    type: bias
    bench_value: {kind: voltage, value: 1.50, unit: V, status: design}
  vbp:
    description: PMOS mirror gate of MP2 and MPI (MPI/MP2 width ratio sets the port current)
    direction: input
    type: bias
    bench_value: {kind: mirror, device: MP2, current: 1020.0e-6, unit: A, status: design}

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
  # Which extraction goes with which corner.  Magic gives one typical extraction
  # (no RC corners), so every corner pairs with the nominal one, written out explicitly.
  extraction: {tt: nom, ss: nom, ff: nom, ll: nom, hh: nom}
  views:
    binding: [pex_rc]              # limits bind on the R+C extraction (series R adds into Rloss)
    reported: [pex_c, schematic]   # C-only extraction and pre-layout figures: printed beside, never gate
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
    needs: [banks]
    gate: release

  - id: leq_max_nH
    name: Leq at 100 MHz, largest over the tuning codes (tunable up to)
    kind: binding
    unit: nH
    spec: {minimum: 80}
    brief: "Leq at 100 MHz tunable up to >= 80 nH"
    key: leq_max_nH
    at: code giving the largest Leq, Rloss code free
    needs: [banks]
    gate: release

  - id: rloss_tune_low
    name: Rloss at 100 MHz, lowest over the tuning codes (tunable down to)
    kind: binding
    unit: ohm
    spec: {maximum: -10}
    brief: "Rloss tunable down to <= -10 ohm"
    key: rloss_low_ohm
    at: code giving the lowest Rloss
    needs: [banks]
    gate: release

  - id: rloss_tune_high
    name: Rloss at 100 MHz, highest over the tuning codes (tunable up to)
    kind: binding
    unit: ohm
    spec: {minimum: 10}
    brief: "Rloss tunable up to >= +10 ohm"
    key: rloss_high_ohm
    at: code giving the highest Rloss
    needs: [banks]
    gate: release

  - id: leq_shift_c2_pct
    name: Leq change at 100 MHz across the C2 (Rloss) bank range
    kind: binding
    unit: "%"
    spec: {maximum: 10}
    brief: "Leq moves <= 10 % across the C2 range at 100 MHz"
    key: leq_shift_c2_pct
    at: every Leq code, C2 swept over its range; the largest shift
    needs: [banks]
    gate: release

  # ---- binding: measurable now at the fixed code ------------------------------------
  # idd and srf are measurable today but gate from the release like every performance
  # row: before the first release a miss is listed, it does not stop `make`.
  # Ratchet: once the fixed-code design meets them, the lead may set gate: now.
  - id: srf_GHz
    name: Self-resonant frequency at the largest Leq
    kind: binding
    unit: GHz
    spec: {minimum: 1.0}
    brief: "SRF >= 1 GHz at the largest Leq"
    key: srf_GHz
    at: largest-Leq code (today the fixed code, the only Leq there is)
    needs: []
    gate: release

  - id: idd_mA
    name: Supply current from vdd, every branch of the core incl. the bias replicas
    kind: binding
    unit: mA
    spec: {maximum: 4}
    brief: "supply current <= 4 mA"
    key: idd_mA
    at: fixed code (with banks - the code drawing the most)
    needs: []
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
    needs: [banks, mc]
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
    needs: []
    gate: never

  - id: area_mm2
    name: Core area (bounding box of the core cell)
    kind: stretch
    unit: mm2
    spec: {maximum: 0.05}
    brief: "stretch: core area <= 0.05 mm2"
    key: area_mm2
    scope: layout
    needs: []
    gate: never

  - id: p5pct_dBm
    name: Input level at the port giving a 5 % Leq shift at 100 MHz
    kind: stretch
    unit: dBm
    spec: {minimum: -10}
    brief: "stretch: input level for a 5 % Leq shift >= -10 dBm"
    key: p5pct_dBm
    at: fixed code, 50 ohm source available power
    needs: []
    gate: never

  # ---- reported at the fixed code: the design targets, no limit ---------------------
  - id: leq_100M_nH
    name: Leq at 100 MHz at the fixed code
    kind: reported
    unit: nH
    target: {typical: 60, status: fixed}          # mid-range, the MC target
    brief: "design target near 60 nH (mid-range, the MC target)"
    key: leq_100M_nH
    at: fixed code
    needs: []
    gate: never

  - id: rloss_100M_ohm
    name: Rloss at 100 MHz at the fixed code
    kind: reported
    unit: ohm
    target: {typical: 0, status: fixed}
    brief: "design target near 0 ohm"
    key: rloss_100M_ohm
    at: fixed code
    needs: []
    gate: never

  - id: rez_srf_ohm
    name: Re Z at the SRF (negative - the open port oscillates there; a terminated port may not)
    kind: reported
    unit: ohm
    brief: "not in the brief: stability of the open port, printed for the designer using the block"
    key: rez_srf_ohm
    at: fixed code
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
    needs: []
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
    needs: []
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
    needs: []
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
    needs: []
    gate: now
