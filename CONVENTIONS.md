# Working conventions (shared by everyone editing this tree)

- Python: the venv `.venv/` in the tree (`.venv/bin/python`); packages listed in `requirements.txt`.
- Flow code: package `pgflow/` (tool runners that parse the tool's printed output and fail closed).
  - `pgflow/paths.py`: REPO, BUILD, KIT, SPICE_LIB, MAGICRC, NETGEN_SETUP, KLAYOUT_DRC, XSCHEMRC, `cell_build(cell)`.
  - `pgflow/ngspice.py`: run one deck in its own run folder, `set num_threads=1`, parse errors.
  - `pgflow/drc.py`: KLayout kit deck + Magic drc(full).  `pgflow/lvs.py`: Magic extract + Netgen.
  - `pgflow/pex.py`: Magic parasitic extraction.  `pgflow/spec.py`: spec checker and the unmet list.
- Layout: `layout/primitives.py` (klayout.db, the project's own primitives), `layout/<cell>.py` generators.
- Schematics: `xschem/<cell>.sch/.sym`; generated benches, one cell per file: `tests/cases/`.
- Build output only under `build/<cell>/` (ignored by git): GDS, netlists, reports, raw files.
- Spec: `spec/<cell>.yaml` is the single source of every limit.
- Every tool run gets its own run folder under `build/`; ngspice one thread; fixed seeds; limits by count.
