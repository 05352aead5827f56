"""Generators of planted-fault and at-the-limit layouts, one cell per file.

Each module has build(...) -> (gds_path, top_cell) and writes under build/<top>/ only.
"""
