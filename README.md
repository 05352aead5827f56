# prairie-gyrator

A tunable gyrator-C active inductor core (`gyrator_core`) on sky130A.

```sh
make        # set-up (.venv + requirements.txt) and the core flow: gds drc lvs pex figures spec
make test   # the tests (.venv/bin/python -m pytest -q tests); CI runs this via .ci/run
```

- Limits: `spec/gyrator_core.yaml` is the single source of every limit.
- `make spec` prints the ONE list of unmet binding rows from `build/gyrator_core/figures.json`
  and writes `build/gyrator_core/datasheet.md`; `make test` prints the same list at the end.
- Working conventions: `CONVENTIONS.md`.
