"""Test inputs the project writes, one cell (deck, circuit or layout generator) per file.

Layout generators (planted faults and at-the-limit twins): build(...) -> (gds_path, top_cell),
writing under build/<top>/ only.  Modules starting with `_` are shared helpers, not cells.

SPICE deck templates (${NAME} placeholders), rendered by sim/gyrator_core/dut.py unless named:
  bias_emulation   the bench's drive of the core's bias, trim, band and sink pins
  map_op, map_zin100, map_margin, map_zin_wide, map_vdrive, map_kick
                   the continuous-code maps (sim/gyrator_core/maps.py): operating point, Zin at f0
                   over the code loops, the 50-ohm margin scan, the wideband sweep, the voltage-driven
                   twin, the stability kick
  mc_seeds, mc_vdrive        the Monte Carlo loop and its fresh-process re-simulation (mc.py)
  input_level      the 100 MHz drive from a 50 ohm source at a set available power (input_level.py)
  known_answer_dut, stab_dut_parallel, stab_dut_series   DUTs of known Zin / poles for the benches
                   and the stability methods (tests/test_bench_crosscheck.py, test_stability.py)
  core_passives, core_op_vs_study_b   the schematic netlist's MiMs/resistors and operating point
                   against study C (tests/test_gyrator_core_schematic.py)
  gmid_check, gmid_vds_check   one device against the gm/ID tables (tests/test_gmid_table.py)
  pex_load_testcell  tests/test_pex.py        the extracted testcell at a bias
  runner_*         tests/test_ngspice_runner.py   small decks for the runner's parse / fail paths
  (the runner decks are rendered by _decks.render, which refuses a missing, unused or left-over
  placeholder)

Circuit and text cases:
  ideal_m4m7_scaled   the ideal-VCCS netlist with M4 = M7 scaled: Zin moved a chosen amount
                      (tests/test_hand_analysis.py, the 1 % gate at its limit)
  ideal_stacked_m7_scaled    the stacked input stage (analysis/gyrator_ideal_stacked.cir) with M7's
                      (or M4's) gm scaled in ngspice (tests/test_hand_analysis_v2.py, the 1 % gate
                      at its limit; M4 must change nothing)
  ideal_stacked_old_stage    the stacked netlist rewired to the old stage (M4 source, M7 drain on v1)
  ideal_stacked_m7_gate_v2   the stacked netlist with M7's gate on v2 instead of v4
  (_ideal_edit: the shared line-replacing helper of these three)
  netlist_fault_*     one planted fault each in the gyrator_core netlists (netlist_ok_*: just inside)
  sch_*, yaml_device_unplaced   planted drawing faults of the schematic generator
  sym_bench           an xschem bench instancing one symbol
  core_m7_half_schematic   the committed netlist + yaml with M7's W halved (analysis/README.md)
  mvs_*               the model-vs-schematic gate's planted cases and maps excerpts
  core_*.py (layout)  planted faults of the sign-off test cell gyrator_core_v1
"""
