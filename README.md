# prairie-gyrator

A tunable gyrator-C bandpass subsystem on sky130A; this release holds its centre, the inductor
core `gyrator_core` (a CMOS port of the nine-FET active inductor of Leifso, Haslett and McRory),
taken end to end through hand analysis, schematic, layout, sign-off, extraction and benches.

```sh
make        # set-up (.venv + requirements.txt), the kit check, and the main job: hand analysis,
            # netlists, GDS, sign-off (both DRC decks, guard rings, LVS, area), PEX (C-only and
            # R+C), benches at every corner and view, K fit, summary, datasheet and THE ONE LIST
make test   # the tests (.venv/bin/python -m pytest -q tests); CI runs this through .ci/run
```

`make test` runs the whole flow once (tests/test_flow_gyrator_core.py) and ends with THE ONE LIST
(`make spec` prints the same from the last run's figures and recorded test results):

1. **binding rows not met**, with the worst figure and where, the limit and the brief's figure.
   A row whose condition is not built yet (SRF at the largest Leq, Idd at the code drawing the
   most, every tuning row: they need the banks) reads "not yet measured at its condition", with
   today's fixed-code figure beside it;
2. **every item of the brief not yet built**, grouped by block: the inventory in
   `spec/gyrator_core.yaml` lists every row, block, bench, view and planted fault of the brief with
   the pytest node ids that prove it; an item leaves the list only when all of its proof tests ran
   and passed in the session (`build/test_results.json`, written by `./conftest.py`);
3. the brief's **next release**, marked, gating nothing.

Before the first release the list is printed and gates only the sign-off rows; from the release on
(`released: true`, or `make spec SPECFLAGS=--release`) every row and item on it fails.  Stretch
rows are printed and gate nothing.  No limit differs from the brief: `tests/test_spec_vs_brief.py`
writes the brief's figures out and fails on any change.

## Where things are

| folder | what |
|---|---|
| `analysis/` | hand analysis as code: topology search, ideal-VCCS netlist, sympy Zin, ngspice check, gm/ID sizing (`analysis/README.md` has the reconstruction, the DC fixes and the findings) |
| `devices/` | gm/ID tables of nfet/pfet 01v8 and their lvt twins at tt/ss/ff |
| `design/gyrator_core.yaml` | the core's devices, nets and sizes: the single source for schematic and layout |
| `xschem/` | `gyrator_core.sch/.sym`, generated from the yaml by `gen_gyrator_core.py` |
| `layout/` | klayout.db primitives of our own (`primitives.py`), the router and the core generator |
| `pgflow/` | fail-closed tool runners: ngspice, DRC (KLayout deck + Magic), ring check, LVS (Magic + Netgen), PEX, sign-off, spec checker; the kit check every flow target runs first (`kit.py`, refuses a kit other than the spec's with `nokit:`) and CI's tool-version check (`toolcheck.py`) |
| `sim/gyrator_core/` | bench runner (`run_benches.py`), K fit, hand-vs-sim summary |
| `spec/gyrator_core.yaml` | every limit, condition, corner/extraction pair and bias pin; the checker reads it |
| `tests/` | pytest; `tests/cases/` holds the generated benches and planted-fault cells (one cell per file) |

Build output only under `build/` (git-ignored): `build/gyrator_core/{gyrator_core.gds, *.spice,
figures.json, summary.md, datasheet.md}`.

## Conditions and bias

Corners tt/ss/ff bind (ll/hh MiM-resistor corners are reported), supplies 1.8 and 1.62 V, 27 C.
The binding view is the **R+C extraction** (`pex_rc`: series routing resistance adds straight
into Rloss); the C-only extraction (`pex_c`) and the schematic are reported beside it.  Magic has
no RC corners, so every corner pairs with the nominal R+C netlist (`conditions.extraction`).  The bias pins (`vbn1`, `vbn6`, `vb2`, `vbc`,
`vbp`) are driven by the bench through a bias emulation: ideal currents into one-finger replicas of
the core's own devices (`tests/cases/bias_emulation.spice`), which the bias block will replace.
`idd_mA` counts every branch the core draws from the supply, these replicas included
(`idd_core_mA`, the core's own VDD branch alone, is reported beside it).

Every bench figure is checked against an independent method (`sim/gyrator_core/benches.py`):
Leq and Rloss from a current-driven AC solve (`zin_ac`) against a voltage-driven one that reads the
port current (`zin_vdrive`) and a small-signal transient (`zin_tran`); SRF `zin_ac` vs `zin_vdrive`
(both refined by a second sweep around the crossing); Idd at the operating point vs `zin_vdrive`'s
own operating point and the transient mean.  Leq, SRF and Idd agree within 2 %, Rloss within
0.2 ohm + 1 % of |Rloss|.  All benches use ngspice's KLU solver (the R+C netlist has ~20k
resistors).  The R+C transient takes 8-13 minutes a run, so it runs at tt / 1.8 V only; the
voltage-driven bench checks every figure of every condition.

Port stability (`sim/gyrator_core/stability.py`, tests in `tests/test_stability.py`): an AAA
rational fit of Z(s) and of 1/(Z(s) + 50 ohm) over 10 kHz-10 GHz with no stability enforced (right-
half-plane poles inside the trusted band), and a transient kick (1 fC) with the port open and into
50 ohm (the response must decay and the port must come back to its operating point).  Both
methods must agree; known-answer tanks with their pole at +-1 % of omega, and the kick's own limits,
are tested.  The fixed-code core: open port unstable (pole at 1.22 GHz, the port runs to the rail),
stable into 50 ohm, at tt 1.8 V on the schematic.

## CI

`.ci/run` installs what the base image lacks (apt-get), then `pgflow/toolcheck.py` fails clearly
when Magic or the sky130A kit is missing or a tool is not the version family the parsers were
measured on (Magic 8.3, Netgen 1.5, KLayout 0.30, ngspice 45, xschem 3.4), printing the versions
found; then `make setup` and `make test`.  Every flow target runs the kit check first
(`pgflow/kit.py`): a kit other than the spec's `PDK: sky130A`, or none, stops it with `nokit:`
before anything is written to `build/`.

## Packages

Python packages come from PyPI into `.venv/` (`requirements.txt`).  sympy is used for the symbolic
analysis instead of lcapy, and ngspice is driven by our own runner (`pgflow/ngspice.py`) instead
of spicelib (which rejects lower-case element names and cannot read ngspice AC raw files).
