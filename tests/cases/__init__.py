"""Test inputs the project writes, one cell (deck, circuit or layout generator) per file.

Layout generators (planted faults and at-the-limit twins): build(...) -> (gds_path, top_cell),
writing under build/<top>/ only.  Modules starting with `_` are shared helpers, not cells.

SPICE deck templates (${NAME} placeholders):
  zin_ac, zin_vdrive, zin_tran, idd_op, bias_emulation   gyrator_core benches, rendered and
                                                          evaluated by sim/gyrator_core/benches.py
  known_answer_dut  tests/test_bench_crosscheck.py: a DUT of known Zin for the benches
  gmid_check       tests/test_gmid_table.py   one device: ID, gm, Cgg against the gm/ID tables
  gm_forced        tests/test_sizing.py       one device at a forced current: gm vs the sizing
  schematic_op     tests/test_gyrator_core_schematic.py   the schematic netlist at an op point
  pex_load_testcell  tests/test_pex.py        the extracted testcell at a bias
  runner_*         tests/test_ngspice_runner.py   small decks for the runner's parse / fail paths
  (rendered by _decks.render, which refuses a missing, unused or left-over placeholder)

Circuit and text cases:
  ideal_m4m7_scaled   the ideal-VCCS netlist with M4 = M7 scaled: Zin moved a chosen amount
                      (tests/test_hand_analysis.py, the 1 % gate at its limit)
  ideal_stacked_m7_scaled    the stacked input stage (analysis/gyrator_ideal_stacked.cir) with M7's
                      (or M4's) gm scaled in ngspice (tests/test_hand_analysis_v2.py, the 1 % gate
                      at its limit; M4 must change nothing)
  ideal_stacked_old_stage    the stacked netlist rewired to the old stage (M4 source, M7 drain on v1)
  ideal_stacked_m7_gate_v2   the stacked netlist with M7's gate on v2 instead of v4
  (_ideal_edit: the shared line-replacing helper of these three)
  netlist_fault_*     one planted fault each in the gyrator_core LVS netlist
  sch_stale_c1_w      a committed schematic stale against the yaml
  sym_bench           an xschem bench instancing one symbol
"""
