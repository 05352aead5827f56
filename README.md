# prairie-gyrator

A tunable gyrator-C bandpass subsystem on sky130A; this release holds its centre, the inductor
core `gyrator_core` (a CMOS port of the nine-FET active inductor of Leifso, Haslett and McRory),
redesigned at schematic level (issue 6) so that C1 tunes Leq 40-80 nH and C2 tunes Rloss
+-10 ohm at every corner with a stable port.  Its layout (issue 7, `gyrator_core_active`: the core
without C1/C2) is drawn, DRC-clean on both decks and LVS-clean, and extracted; the extracted core does
not yet hold the rows (analysis/attempts/).  Issue 12 added the parasitic-annotated views (`sch_par_x`
of the layout as drawn, checked against R+C; `sch_par`, a model of the parasitics for any sizing in
the next layout's drawing style) and the study that re-sizes against them
(`analysis/redesign/d/README.md`, `analysis/redesign/e/README.md`); the committed sizes are still study
C's.  The best sizing found on `sch_par` (study E's z6d, a view with two hand edits, not yet a schematic)
holds every re-centre row of issue 12 at the six conditions but the ss 1.62 V SRF (1.096 GHz against the
1.1 GHz aim) and passes 39 of 40 Monte Carlo seeds there; adopting it is issue 12's next step.

```sh
make        # set-up (.venv + requirements.txt), the kit check, and the main job: hand analysis,
            # the schematic netlists, the continuous-code maps at every corner and supply (every
            # row's figure, each against a second method), the Monte Carlo (and its second,
            # reported draw), the K fit, the input-level sweep, the hand model against the
            # schematic, the layout and its post-layout views, the parasitic-annotated views
            # (sch_par_x checked against R+C; the maps and the Monte Carlo on sch_par), the
            # datasheet and THE ONE LIST; then the sign-off gates on their test cell gyrator_core_v1
make test   # the tests (.venv/bin/python -m pytest -q tests); CI runs this through .ci/run
```

`make test` runs the core's flow once (`pgflow/coreflow.py`, the `flow` fixture of
`tests/conftest.py`) and ends with THE ONE LIST (`make spec` prints the same from the last run's
figures and recorded test results):

1. **binding rows not met**, with the worst figure and where, the limit and the brief's figure.
   The rows bind on the R+C extraction of the core with its banks: until the layout
   (`core_layout`, issue 7) and the banks exist each reads "not yet measured at its condition",
   followed by **each view's figure at continuous codes, the R+C extraction's first**, then
   `sch_par`, the C-only extraction and the schematic: the worst figure and where, how many of the
   six conditions it meets, and a target out of reach as **not reached** with the best figure found
   and its code (figures.json `<view>/<corner>/<supply>/unreached`, written by the maps; a missing or
   malformed record is "not measured", never a pass);
2. **every item of the brief not yet built**, grouped by block: the inventory in
   `spec/gyrator_core.yaml` lists every row, block, bench, view and planted fault of the brief with
   the pytest node ids that prove it; an item leaves the list only when all of its proof tests ran
   and passed in the session (`build/test_results.json`, written by `./conftest.py`);
3. the brief's **next release**, marked, gating nothing.

Before the first release the list is printed and gates only measured sign-off rows; from the
release on (`released: true`, or `make spec SPECFLAGS=--release`) every row and item on it fails.
Stretch rows are printed and gate nothing.  No limit differs from the brief:
`tests/test_spec_vs_brief.py` writes the brief's figures out and fails on any change.

## The core (design/gyrator_core.yaml, xschem/gyrator_core.sch)

Stack A (MP2 - v2 - M2 - v1 - M1, the follower M3 into v2), stack B (M5 - v3 - M9 - v4 - M6), C1
between v2 and v1, C2 (in series with RS2 = 400 ohm, res_high_po_2p85) between v2 and v3, and the
stacked input stage: port - M4 - e - M7 (Zin scales as 1/gm7; M4 drops out).  Every off-ground nfet
has body = source (isolated p-wells in the layout).  The gates of M1, M6, M9 and M3 are AC-coupled
(5 pF MiMs; bottom plate on the gate side for CC3 / CC9, on v3 / v1 for CC1 / CC6, issue 7) from
v3, v1, v2 and the port; the port's DC is held by a
slow loop through M9's gate divider (RT9/RU9).  Two per-die codes beside C1/C2: the **band** (pin
`band`, an nfet switch MSWB that turns on the band-2 current MPIB into node e) and the **trim** (a DC
current at v3, MTN sinks / MTP feeds, references on `vtn` / `vtp`) that places the floating-capacitor
mode.  The bias lines vb2, vbp and vbpb are decoupled inside the core by MOS capacitors.  C1 and C2
are subckt parameters (`c1`, `c2`) sizing cap_mim_m3_1 squares; the banks of the next issues
replace them.  The design study that produced these sizes, with every attempt, is
`analysis/redesign/c/README.md`; the mismatch study that set M6's finger count is
`analysis/redesign/robust/README.md`.

The bias pins are driven by the bench through a bias emulation (`tests/cases/bias_emulation.spice`,
rendered by `sim/gyrator_core/dut.py` from the spec's `pins.*.bench_value`): ideal currents into
one-finger replicas of the core's own devices, a fixed `vg3`, the trim references and the band-2
sink on `ibb`.  `idd_mA` counts every branch the core draws from the supply, the replicas included.
The core has a second, dead DC state: every bench seeds its operating point (`.nodeset`), and the
bias block must start the core in the live one.

## Where things are

| folder | what |
|---|---|
| `analysis/` | hand analysis as code: topology search, ideal-VCCS netlists (the paper's and the stacked stage), sympy Zin, ngspice checks, the small-signal model of the committed core (`core_model.py`) and its comparison with the schematic (`core_model_vs_schematic.py`), the gm/ID sizing report (`sizing_core.py`), the redesign studies (`redesign/`); `analysis/README.md` has the story |
| `devices/` | gm/ID tables of the kit's FETs at tt/ss/ff, with a VDS axis for the core's devices and a MOS-capacitor table |
| `design/gyrator_core.yaml` | the core's devices, nets, sizes and code ranges: the single source for the schematic and the benches |
| `design/gyrator_core_v1.yaml`, `layout/gyrator_core_v1.py`, `xschem/gyrator_core_v1.*` | the first (fixed-code) core, kept as the sign-off gates' realistic test cell (DRC, LVS, ring, area, PEX and their planted faults); it is not the product |
| `xschem/` | `gyrator_core.sch/.sym` and `gyrator_core_active.sch/.sym` (the cell the layout draws: every device but the bank caps C1/C2 of the yaml's `bank_caps`, pins + `v2 v1 c2s`), generated and wired from the yaml by `gen_gyrator_core.py` (which also checks every netlist element by element, and gyrator_core = gyrator_core_active + C1 + C2) |
| `layout/` | klayout.db primitives of our own (`primitives.py`; `isowell.py`: nfets in isolated p-wells in one deep n-well, dummy poly; `res_poly.py`: res_high_po; `moscap.py`), the routers (`router.py` met1/met2 signals, `wide_router.py` 1.2 um met3/met4 for the low-impedance nets), the core's layout generator `gyrator_core_active.py` (shelves of ringed blocks, supply rails on met3, outer guard ring; layout.json holds the outline, the p-wells' area/perimeter and the nets the R+C extraction leaves out), the v1 test cell |
| `pgflow/` | fail-closed tool runners: ngspice, xschem, DRC (KLayout deck + Magic), ring check, LVS (Magic + Netgen), PEX, sign-off, the spec checker, the core's flow (`coreflow.py`); the post-layout wrapper (`postlayout.py`: an extracted gyrator_core_active + C1/C2 as the schematic writes them + kit junction diodes, as `.subckt gyrator_core` for the benches' `--netlist`); the kit check (`kit.py`, `nokit:`) and CI's tool-version check (`toolcheck.py`) |
| `sim/gyrator_core/` | `dut.py` (the one deck header: bias emulation, codes by `alter`), `maps.py` + `mapsolve.py` (the continuous-code maps and every row), `stability.py` (pole fit + kick), `mc.py` (Monte Carlo), `fit_k.py`, `input_level.py` |
| `spec/gyrator_core.yaml` | every limit, condition, corner/extraction pair, bias pin and the inventory; the checker reads it |
| `tests/` | pytest; `tests/cases/` holds the benches and planted-fault cells (one cell per file) |

Build output only under `build/` (git-ignored): `build/gyrator_core/{*.spice, figures.json,
maps.json, mc.json, k_fit.json, input_level.json, model_vs_schematic.json, datasheet.md}`.

## The layout and the post-layout views (issue 7)

`make layout` draws `gyrator_core_active` (`layout/gyrator_core_active.py`), signs it off (both DRC
decks, the ring check with the outer guard ring, LVS against `xschem/gyrator_core_active.sch` with
properties, the area against the generator's outline) into the core's `figures.json`, and extracts
it twice (Magic: C only, and R+C with the supply and bias lines' resistance left out, layout.json
`rc_ignore`).  The R+C netlist's capacitance is rebuilt from the C-only extraction (`pgflow/pex.py`
rebuild_capacitance): Magic 8.3.629's extresist counts each coupling capacitor of a net it splits a
second time as capacitance to the substrate (Magic issue 550), which had put the core's SRF at
0.54-0.76 GHz instead of 1.01-1.41 GHz at the schematic's codes; the raw netlist stays in the run
folder.  `pgflow/postlayout.py` wraps each extraction as `.subckt gyrator_core` with C1/C2 as
the schematic writes them, the p-wells' `diode_pw2dn` junctions at their drawn area and perimeter
(Magic extracts none) and 1 Tohm bleeders on floating conductors (the dummy poly).  `make postmaps`
runs the maps on them with `--warm` (`sim/gyrator_core/maps.py`): the schematic's final points as
the start, Zin(C1, C2) from a bilinear fit of 9 simulated points per band and trim (exact: C1 and C2
are single capacitors and leave the operating point alone), the trim re-solved per target, then the
schematic run's own steps; the stability twin is the pole fit of the voltage-driven bench (a 400 ns
kick on an extracted netlist costs minutes).  `make test` runs both views at tt 1.8 V; `make
postmaps` the R+C view at every condition.  The figures go under `pex_c` / `pex_rc` in figures.json
and are printed with the rows; a target whose Rloss-0 point the local solve does not find is searched
over the whole C1 x C2 range at every fitted band and trim, the trim range's ends in every band and a
few more trims of the best band, and the code nearest Rloss 0 at that Leq is recorded (`unreached`):
printed as 'not reached' with the bands and trims searched, or, where Rloss 0 is found at some band
and trim, as found away from the code the maps solve from (the figures are not measured there).  Planted faults on the layout: M5's drain opened and M7 at half W
fail LVS, the outer guard ring removed fails the ring check (tests/test_gyrator_core_active_layout.py).

## The parasitic-annotated views (issue 12)

Two views carry a layout's parasitics at about a schematic's cost (a few tens of lumped elements instead
of the extraction's ~8.6k resistors), both wrapped like the extractions (`XACTIVE`, C1/C2, the wells'
junctions):

- **`sch_par_x`** (`pgflow/schpar.py`): the landed layout as drawn, reduced from its two extractions
  (the extraction's fingers, per resistive net the Kron-reduced network among its device terminals, per
  net pair the C-only extraction's capacitance).  `make schpar` checks it against the R+C view at tt
  1.8 V at the schematic maps' three target codes (`sim/gyrator_core/view_check.py`: Leq 3 %, Rloss
  2 ohm + 5 %, SRF 3 %; build/gyrator_core/view_check.json) and fails on a disagreement.
- **`sch_par`** (`pgflow/parasitics.py`): the parasitics as a model of the device sizes and the drawing
  style, fitted on that extraction, written for the committed design in the next layout's style
  (strapped); build/gyrator_core/parasitics.json / .md give per sensitive terminal (the common-gate
  sources, the gates, the coupling capacitors' plates, the port) the star resistance landed against
  strapped, and per signal net its capacitance.  This is the design view of issue 12: `make
  schpar-maps` runs the full maps on it at every condition (figures.json `sch_par`, reported, never
  binding), `make schpar-mc` the Monte Carlo.  On a wrapped view the kick's transient stops at the
  kick's edge with the pw2dn junctions, so the stability verdicts' second method there (maps and Monte
  Carlo) is the pole fit of the voltage-driven bench, solved with ngspice's Sparse solver (KLU's port
  current is noisy with the junctions' models and put spurious right-half-plane poles into the fit).

The re-sizing study (issue 12) is `analysis/redesign/d/README.md`: where the parasitics act (one net's
or one terminal's resistance at a time), eqs. 4 and 5 with the common-gate source resistance
(`analysis/parasitics/eq45_rs.py`), what each sizing variant reached on `sch_par` (`reach.py`,
`variant.py`), and why the next step is the C2 bank's switches.  Study E
(`analysis/redesign/e/README.md`) follows it: where the SRF at 80.8 nH goes (M3's gate, the port's and
g3's wiring), the stability verdicts settled by finer methods (a dense AC fit on both benches and a 1 us
kick with the junctions' series resistance removed), the Monte Carlo on `sch_par` against the trim (the
mismatch acts like a trim offset of sigma ~2.5 uA), and the impedance level kept, with the reason.

## Benches and methods (schematic, tt/ss/ff x 1.8/1.62 V, 27 C)

Each ngspice run loads the kit once and loops its points inside the control script (`alter` of the
MiM's internal capacitor, the trim and band sources; `setseed` + `mc_source` per seed), one run
folder per run, one thread each.

- **Maps** (`maps.py`): per condition and band a trim x C1 x C2 map of Zin at 100 MHz; the flat-trim
  line; the C1 of 40, 60 and 80 nH at Rloss 0; the trim raised until Re Zin >= -40 ohm at Rloss 0 and
  +10 ohm (the 50-ohm margin); the C1 re-solved; then the **C2-invariance line** (the whole C2 range
  at the final code: Leq change across the -10..+10 ohm span, the lowest and highest Rloss), the
  **wideband Zin** 10 kHz-10 GHz (Leq/Rloss at 100 MHz, SRF, Re Zin below the band, Idd at the
  operating point) and **stability** by an AAA pole fit of Zin and of 1/(Zin + 50 ohm) and a
  transient kick with the port open and into 50 ohm (both must say stable).
- **Second methods**: a voltage-driven Zin (V imposed, port current sensed) at every span point and
  the SRF; Idd from the kick run's settled supply current; `tests/test_flow_gyrator_core.py` fails
  on any figure outside its twin's tolerance (Leq, SRF, Idd 2 %; Rloss 0.2 ohm + 1 %).
- **Monte Carlo** (`mc.py`): 40 seeds (1..40), tt_mm at 1.62 V, band and trim at the 60 nH
  code's nominal values, C1/C2 solved per seed inside ngspice (Newton in ln C); the wide sweep is
  written at 15 digits for the pole fit.  Every solved seed gets **both** stability methods, open and
  into 50 ohm: the pole fit and the maps' kick bench.  Where they part the seed is **undecided**,
  never a pass, until the finer method settles it: a dense AC sweep around the suspect poles, fitted
  together with the wide sweep (chosen on known-answer tanks, `analysis/attempts/mc_yield.md`).
  mc.json and the printed table give per seed the fit's, the kick's and the settled verdict and how.
  Three seeds are re-simulated in fresh processes seeded another way and read by a voltage drive.
  `make mc-extra` runs the reported row `mc_extra_seeds` (80 more seeds, 20261217..20261296; counts
  passing / undecided / failing, on the list, gating nothing); `make yield` runs more seeds with the
  same code.
- **K** (`fit_k.py`): eq. 5 fitted per C1 and overall over the C2 span, gm from the operating point.
- **Input level** (`input_level.py`): a 100 MHz sine from a 50 ohm source at the 60 nH code, Leq
  from the fundamental against the available power; the 5 % point is the stretch row.
- **Hand model** (`analysis/core_model_vs_schematic.py`): the small-signal model (gds, gmb, node and
  MOS capacitances from the VDS-axis tables, the hand operating point) against the schematic at the
  design's operating points; a structure check with the schematic's own device admittances
  separates network errors from table errors.

## Conditions

Corners tt/ss/ff bind (ll/hh MiM-resistor corners are reported), supplies 1.8 and 1.62 V, 27 C.
The binding view is the **R+C extraction** (`pex_rc`: series routing resistance adds straight
into Rloss); the parasitic-annotated schematic (`sch_par`, added by the project), the C-only
extraction (`pex_c`) and the schematic are reported beside it, in that order.  Magic has
no RC corners, so every corner pairs with the nominal R+C netlist (`conditions.extraction`).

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
