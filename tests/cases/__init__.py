"""Generators of planted-fault and at-the-limit layouts, one cell per file.

Each module has build(...) -> (gds_path, top_cell) and writes under build/<top>/ only.
The *.spice files are the gyrator_core simulation bench templates (zin_ac, zin_vdrive, zin_tran,
idd_op, bias_emulation), rendered and evaluated by sim/gyrator_core/benches.py, and the
known-answer DUT (known_answer_dut.spice) that tests/test_bench_crosscheck.py renders.
"""
