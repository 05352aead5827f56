# prairie-gyrator

A tunable gyrator-C bandpass subsystem on sky130A; this release holds its centre, the inductor
core `gyrator_core` (a CMOS port of the nine-FET active inductor of Leifso, Haslett and McRory),
taken end to end through hand analysis, schematic, layout, sign-off, extraction and benches.

```sh
make        # set-up (.venv + requirements.txt) and the main job: hand analysis, netlists, GDS,
            # sign-off (both DRC decks, guard rings, LVS), PEX, benches at every corner, K fit,
            # summary and datasheet with the ONE list of unmet binding rows
make test   # the tests (.venv/bin/python -m pytest -q tests); CI runs this through .ci/run
```

`make test` runs the whole flow once (tests/test_flow_gyrator_core.py) and ends with the unmet
list; a clean clone passes `.ci/run` in about 5 minutes on 8 cores.  Wall time of the main job's
steps (8 cores): hand 11 s, netlist 0.2 s, gds 2.3 s, signoff 10 s (KLayout DRC 4 s, Magic DRC
1.6 s, LVS 4 s), pex 4 s, figures 158 s (80 ngspice runs: 2 views x 5 corners x 2 supplies x
4 benches), kfit 4.5 s, report 1 s, spec 0.1 s.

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

Corners tt/ss/ff bind (ll/hh MiM-resistor corners are reported), supplies 1.8 and 1.62 V, 27 C;
every corner pairs with Magic's nominal extraction.  The bias pins (`vbn1`, `vbn6`, `vb2`, `vbc`,
`vbp`) are driven by the bench through a bias emulation: ideal currents into one-finger replicas of
the core's own devices (`tests/cases/bias_emulation.spice`), which the bias block will replace.
`idd_mA` counts every branch the core draws from the supply, these replicas included
(`idd_core_mA`, the core's own VDD branch alone, is reported beside it).

Every bench figure is checked against an independent method (`sim/gyrator_core/benches.py`):
Leq and Rloss from a current-driven AC solve (`zin_ac`) against a voltage-driven one that reads the
port current (`zin_vdrive`) and a small-signal transient (`zin_tran`); SRF `zin_ac` vs `zin_vdrive`
(both refined by a second sweep around the crossing); Idd at the operating point vs the transient
mean.  Leq, SRF and Idd agree within 2 %, Rloss within 0.2 ohm + 1 % of |Rloss|.

## Packages

Python packages come from PyPI into `.venv/` (`requirements.txt`).  sympy is used for the symbolic
analysis instead of lcapy, and ngspice is driven by our own runner (`pgflow/ngspice.py`) instead
of spicelib (which rejects lower-case element names and cannot read ngspice AC raw files).
