# prairie-gyrator (SKY130): `make` = set-up + the core flow; `make test` = the tests.
#
#   make            setup kit hand netlist gds signoff pex figures kfit report spec   (the main job)
#   make test       .venv/bin/python -m pytest -q tests  (CI runs this; no tests = failure)
#   make spec       the spec checker alone: the ONE list of unmet binding rows + datasheet
#
# Build output only under build/<cell>/.  Flow steps call modules the lead fills in; a
# step whose module is not written yet stops with a message, it never passes silently.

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

export PYTHONPATH := $(CURDIR)

.PHONY: all setup kit netlist gds drc lvs signoff pex figures kfit report spec test devices hand clean

all: setup kit hand netlist gds signoff pex figures kfit report spec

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

# $(call need,FILE): stop with a clear message when a flow file is not written yet
need = test -f $(1) || { echo "make $@: $(1) is not written yet (the flow step is a stub)" >&2; exit 1; }

# ---- the core flow ---------------------------------------------------------------------
# schematic netlists: build/$(CELL)/$(CELL).lvs.spice (LVS) and $(CELL).sch.spice (benches);
# fails when xschem/$(CELL).sch/.sym are not what design/$(CELL).yaml gives
netlist: setup kit
	@$(call need,xschem/gen_$(CELL).py)
	$(PY) xschem/gen_$(CELL).py --netlist

gds: setup kit
	@$(call need,layout/$(CELL).py)
	$(PY) layout/$(CELL).py

drc: setup kit
	@$(call need,pgflow/drc.py)
	$(PY) -m pgflow.drc $(CELL)

lvs: setup kit netlist
	@$(call need,pgflow/lvs.py)
	$(PY) -m pgflow.lvs $(CELL)

# both DRC decks, the guard-ring check, LVS and the area -> figures.json "signoff" (exit 1 on a miss)
signoff: setup kit netlist
	$(PY) -m pgflow.signoff $(CELL)

pex: setup kit
	@$(call need,pgflow/pex.py)
	$(PY) -m pgflow.pex $(CELL)

figures: setup kit netlist
	@$(call need,sim/$(CELL)/run_benches.py)
	$(PY) sim/$(CELL)/run_benches.py

# eq. 5's K from a C2 sweep of the schematic core (needs `make hand` for the gm values)
kfit: setup kit netlist
	$(PY) sim/$(CELL)/fit_k.py

# hand prediction beside the schematic and pex figures, per corner and supply -> summary.md
report: setup kit
	$(PY) sim/$(CELL)/report.py

# exit 0 with the list printed before the first release; non-zero on missing / NaN
# figures, a failing sign-off row, or (released / --release) any unmet binding row
spec: setup kit
	$(PY) -m pgflow.spec $(SPEC) $(FIGURES) $(SPECFLAGS)

# ---- hand analysis: symbolic Zin, the ideal netlist in ngspice, gm/ID sizing predictions ---------
hand: setup kit
	$(PY) analysis/zin_symbolic.py
	$(PY) analysis/ideal_ngspice.py
	$(PY) analysis/sizing.py
	$(PY) analysis/zin_stacked.py --ngspice
	$(PY) analysis/core_model.py

# ---- devices: characterisation of the kit's devices the design uses --------------------
devices: setup kit
	@$(call need,devices/run_devices.py)
	$(PY) devices/run_devices.py

# ---- tests -----------------------------------------------------------------------------
# pytest exit 5 (no tests collected) is a failure, said so in words.
test: setup
	@rc=0; $(PY) -m pytest -q tests || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no tests - counted as a failure" >&2; fi; \
	exit $$rc

clean:
	rm -rf build
