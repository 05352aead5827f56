# prairie-gyrator (SKY130): `make` = set-up + the core flow; `make test` = the tests.
#
#   make            setup kit hand netlist maps mc kfit inlevel model spec signoff-v1   (the main job)
#   make test       .venv/bin/python -m pytest -q tests  (CI runs this; no tests = failure)
#   make spec       the spec checker alone: THE ONE list + the datasheet
#   make yield      the Monte Carlo with more seeds (YIELD_SEEDS, default 200)
#   make mc-extra   the Monte Carlo's second draw (80 seeds of the reported row mc_extra_seeds)
#   make signoff-v1 the sign-off test cell gyrator_core_v1 (the old core): netlist, gds, sign-off, pex
#   make schpar     the parasitic-annotated views: sch_par_x (the layout as drawn) checked against the R+C
#                   view, and sch_par (the parasitics model of the committed design, strapped style)
#   make schpar-maps / schpar-mc  the maps at every condition / the Monte Carlo on sch_par
#
# The redesigned core (issue 6) is built at schematic level: its layout is issue 7's, so there is no
# gds/sign-off/pex of gyrator_core yet; the sign-off gates run on their test cell gyrator_core_v1.
# Build output only under build/<cell>/.

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
.NOTPARALLEL:
.DELETE_ON_ERROR:

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CELL    ?= gyrator_core
BUILD   := build/$(CELL)
SPEC    := spec/$(CELL).yaml
FIGURES := $(BUILD)/figures.json
# make spec SPECFLAGS=--release: every unmet binding row fails
SPECFLAGS ?=
YIELD_SEEDS ?= 200

export PYTHONPATH := $(CURDIR)

.PHONY: all setup kit netlist maps figures mc mc-extra yield kfit inlevel model spec test devices hand clean

all: setup kit hand netlist maps mc mc-extra kfit inlevel model layout postmaps schpar schpar-maps schpar-mc spec signoff-v1

# ---- set-up: the venv in the tree ------------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

# ---- the kit check: the first step of every flow target, before anything is written to build/;
# refuses ("nokit: ...", exit 2) a PDK other than the spec's `PDK: sky130A` or a missing kit
kit: setup
	$(PY) -m pgflow.kit $(SPEC)

# ---- the core flow (schematic level) ------------------------------------------------------
# schematic netlists: build/$(CELL)/$(CELL).sch.spice (benches; c1/c2 subckt parameters) and
# $(CELL).lvs.spice, and the same of $(CELL)_active (the layout cell: no C1/C2); fails when
# xschem/$(CELL)*.sch/.sym are not what design/$(CELL).yaml gives
netlist: setup kit
	$(PY) xschem/gen_$(CELL).py --netlist

# continuous-code maps at tt/ss/ff x 1.8/1.62 V: every row's figure on the schematic, the C2
# invariance sweep, SRF, Idd, stability (pole fit + kick) -> figures.json "schematic", maps.json
maps: setup kit netlist
	$(PY) sim/$(CELL)/maps.py
figures: maps

# mismatch Monte Carlo: 40 fixed seeds (tt_mm, 1.62 V) at the nominal codes -> mc_pass_seeds
mc: setup kit netlist
	$(PY) sim/$(CELL)/mc.py

# the reported row mc_extra_seeds: its draw (spec `draw:`, seeds 20261217..20261296), the same code;
# counts passing / undecided / failing -> figures.json mc_extra_seeds_{pass,undecided,fail} (gate nothing)
mc-extra: setup kit netlist
	$(PY) sim/$(CELL)/mc.py --extra

yield: setup kit netlist
	$(PY) sim/$(CELL)/mc.py --seeds $(YIELD_SEEDS)

# eq. 5's K per C1 and overall (needs maps.json for the nominal trim)
kfit: setup kit netlist
	$(PY) sim/$(CELL)/fit_k.py

# input-level sweep at 100 MHz: Leq against the available power, the 5 % point (stretch row)
inlevel: setup kit netlist
	$(PY) sim/$(CELL)/input_level.py

# the hand small-signal model against the schematic (model_vs_schematic_pct; on the list past 20 %)
model: setup kit netlist
	$(PY) analysis/core_model_vs_schematic.py
	$(PY) analysis/sizing_core.py

# exit 0 with the list printed before the first release; non-zero on missing / NaN figures, a
# measured gate-now row that misses, or (released / --release) anything on the list
spec: setup kit
	$(PY) -m pgflow.spec $(SPEC) $(FIGURES) $(SPECFLAGS)

# ---- the core's layout (issue 7): gyrator_core_active = the core without its tuning capacitors
# C1/C2 (the banks attach at its v2 / v1 / c2s pins).
#   gds-active      build/gyrator_core_active/gyrator_core_active.gds + layout.json (outline, p-wells)
#   gates-active    both DRC decks, ring (with the outer guard ring), LVS, area -> its figures.json
#   pex-active      its C-only and R+C netlists
ACT := gyrator_core_active

.PHONY: layout gds-active gates-active pex-active postmaps

layout: gds-active gates-active pex-active

gds-active: setup kit
	$(PY) layout/$(ACT).py

gates-active: setup kit netlist
	$(PY) -m pgflow.signoff $(ACT) --spec $(SPEC) --figures $(FIGURES)

# the maps on the post-layout views (local to the schematic maps' points, so after `maps`): R+C at
# every condition (binding; ~2 s per point, so `make test` runs it at tt 1.8 V only), C-only at
# tt 1.8 V (reported) -> figures.json "pex_rc" / "pex_c"
postmaps: setup kit
	$(PY) sim/$(CELL)/maps.py --netlist $(BUILD)/$(CELL).pex_rc.spice --view pex_rc --warm $(BUILD)/maps.json \
	  --run-root $(BUILD)/maps_pex_rc --figures $(FIGURES) --out $(BUILD)/maps_pex_rc.json
	$(PY) sim/$(CELL)/maps.py --netlist $(BUILD)/$(CELL).pex_c.spice --view pex_c --warm $(BUILD)/maps.json \
	  --run-root $(BUILD)/maps_pex_c --figures $(FIGURES) --out $(BUILD)/maps_pex_c.json --only tt/1.8

pex-active: setup kit
	$(PY) -m pgflow.pex $(ACT) --mode both --rc-ignore @build/$(ACT)/layout.json
	$(PY) -m pgflow.postlayout

# ---- the parasitic-annotated views (issue 12), from the extractions of pex-active:
#   schpar       sch_par_x = the layout as drawn (pgflow/schpar.py: the extraction's fingers, the R per net
#                among its terminals, the C per net pair, the wells' junctions), checked against the R+C
#                view at tt 1.8 V at the schematic maps' three target codes (so after `maps`) ->
#                view_check.json, exit 1 on a disagreement outside view_check.py's TOL; then sch_par =
#                the parasitics model (pgflow/parasitics.py) of the committed design in the next
#                layout's style (strapped), fitted on this extraction -> parasitics.json / .md
#   schpar-maps  the full maps (no --warm) on sch_par at every condition -> figures.json "sch_par"
#   schpar-mc    the Monte Carlo on sch_par at the nominal code of its maps (second stability method: the
#                voltage-driven bench's pole fit, as on every wrapped view) -> sch_par mc_pass_seeds
.PHONY: schpar schpar-maps schpar-mc

schpar: setup kit
	$(PY) -m pgflow.schpar
	$(PY) sim/$(CELL)/view_check.py --view sch_par_x=$(BUILD)/$(CELL).sch_par_x.spice \
	  --ref pex_rc=$(BUILD)/$(CELL).pex_rc.spice --out $(BUILD)/view_check.json
	$(PY) -m pgflow.parasitics

schpar-maps: setup kit
	$(PY) sim/$(CELL)/maps.py --netlist $(BUILD)/$(CELL).sch_par.spice --view sch_par \
	  --run-root $(BUILD)/maps_sch_par --figures $(FIGURES) --out $(BUILD)/maps_sch_par.json

schpar-mc: setup kit
	$(PY) sim/$(CELL)/mc.py --netlist $(BUILD)/$(CELL).sch_par.spice --maps $(BUILD)/maps_sch_par.json \
	  --view sch_par --figures $(FIGURES)

# ---- the sign-off test cell gyrator_core_v1: the OLD fixed-code core, out of the binding sign-off,
# kept as the realistic test cell of the DRC, LVS, ring, area and PEX gates (no benches).
#   netlist-v1  build/gyrator_core_v1/gyrator_core_v1.{lvs,sch}.spice (checks the committed .sch/.sym)
#   gds-v1      build/gyrator_core_v1/gyrator_core_v1.gds + layout.json
#   gates-v1    both DRC decks, ring, LVS, area -> build/gyrator_core_v1/figures.json "signoff"
#               (exit 1 on a miss); the ring row's licon-gap limit is the project's (V1_RING_SPEC)
#   pex-v1      build/gyrator_core_v1/gyrator_core_v1.pex.spice (C only) and .pex_rc.spice (R+C)
#   signoff-v1  all four, in that order (tests/test_flow_gyrator_core_v1.py runs the same steps)
V1           := gyrator_core_v1
V1_RING_SPEC := spec/gyrator_core.yaml

.PHONY: signoff-v1 netlist-v1 gds-v1 gates-v1 pex-v1

signoff-v1: netlist-v1 gds-v1 gates-v1 pex-v1

netlist-v1: setup kit
	$(PY) xschem/gen_$(V1).py --netlist

gds-v1: setup kit
	$(PY) layout/$(V1).py

gates-v1: setup kit netlist-v1
	$(PY) -m pgflow.signoff $(V1) --spec $(V1_RING_SPEC)

pex-v1: setup kit
	$(PY) -m pgflow.pex $(V1) --mode both

# ---- hand analysis: symbolic Zin (the paper's and the stacked input stage), the ideal netlists in
# ngspice, the small-signal model of the committed core (its comparison with the schematic: `model`)
hand: setup kit
	$(PY) analysis/zin_symbolic.py
	$(PY) analysis/ideal_ngspice.py
	$(PY) analysis/zin_stacked.py --ngspice
	$(PY) analysis/core_model.py

# ---- devices: characterisation of the kit's devices the design uses --------------------
devices: setup kit
	@$(call need,devices/run_devices.py)
	$(PY) devices/run_devices.py

# ---- tests -----------------------------------------------------------------------------
# pytest exit 5 (no tests collected) is a failure, said so in words.
test: setup
	@rc=0; $(PY) -m pytest -q --durations=20 tests || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no tests - counted as a failure" >&2; fi; \
	exit $$rc

clean:
	rm -rf build
