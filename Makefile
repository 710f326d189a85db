# ---------------------------------------------------------------------------
# Makefile   ELVON build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= /usr/bin/python3
VENV     := build/venv
BIN      := $(CURDIR)/$(VENV)/bin
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/elvon.toml

export PATH := $(BIN):$(PATH)

.PHONY: all venv pytest signoff signoff-all pending figures datasheet test clean

all: venv

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: venv
	$(BIN)/python3 -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 2 on ERROR, so either stops make
signoff: venv
	signoff run $(MAIN)

signoff-all: venv
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: pytest layout signoff-all pending

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

# The curves and the datasheet's table cover every corner of $(MAIN) and the
# mismatch samples of row gain_mismatch. FIGURE_SOURCE names the netlist of the runs
# in each footer, and schematic adds --schematic. The PNGs are committed.
FIGURE_SOURCE  ?= extracted core
FIGURE_FLAGS   ?= $(if $(filter schematic,$(FIGURE_SOURCE)),--schematic)
FIGURE_RUNS    := build/figures

figure_command = $(strip signoff sim $(MAIN) $(1) $(2) $(FIGURE_FLAGS))

# signoff sim exits 1 when a row fails or is not measured, and the curves
# are still wanted then. A run that left no raw file stops elvon.plots.
define figure_run
$(call figure_command,$(1),$(2)) -j 3 --out $(FIGURE_RUNS)/$(1) || test $$? -eq 1
echo "$(call figure_command,$(1),$(2))" > $(FIGURE_RUNS)/$(1)/command
endef

figures: venv layout
	$(call figure_run,ac,--samples 30)
	$(call figure_run,noise,--samples 0)
	$(call figure_run,stability,--samples 0)
	$(call figure_run,startup,--samples 0)
	$(call figure_run,function,--samples 0)
	$(call figure_run,linearity,--samples 0)
	$(BIN)/python3 -m elvon.plots $(MAIN) $(FIGURE_RUNS) doc/figures "$(FIGURE_SOURCE)"

# The electrical characteristics and the model's tables of doc/datasheet.rst,
# from the runs of figures and model-sweeps.
datasheet: figures model-sweeps layout-figures
	$(BIN)/python3 -m elvon.datasheet $(MAIN) $(FIGURE_RUNS) build/model-sweeps doc

# ---------------------------------------------------------------------------
# Block layouts
# ---------------------------------------------------------------------------

# Every script in layout/ draws the block of its name; layout/kit holds
# their shared basics and the snapshot script.
# GDS is never committed, so test builds it first.
PDK_ROOT      ?= /opt/pdk
KLAYOUT_TECH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT       := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r
DRAWN         := $(basename $(notdir $(wildcard layout/*.py)))
GDS           := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout layout-figures

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit/__init__.py
	$(KLAYOUT) $<

# the core places the drawn blocks
build/gds/elvon_core.gds: $(filter-out build/gds/elvon_core.gds,$(GDS))

layout-figures: layout
	@for cell in $(DRAWN); do \
	    $(KLAYOUT) layout/kit/snapshot.py -rd gds=build/gds/$$cell.gds \
	        -rd png=doc/figures/layout_$$cell.png || exit $$?; \
	done

# ---------------------------------------------------------------------------
# Corner crossings
# ---------------------------------------------------------------------------

# Run by hand, outside CI, on the schematic. A missed row is marked in the
# table; a run that leaves a figure out stops the table.
CROSSINGS := crossings/elvon_crossings.toml
CROSSING_BENCHES := block_cg block_cascode block_follower block_bias headroom ac noise linearity

.PHONY: crossings

crossings: venv
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --schematic --samples 0 -j 6 --out build/crossings
	$(BIN)/python3 -m elvon.crossings $(CROSSINGS) build/crossings/spec/values.csv doc/crossings.rst

# ---------------------------------------------------------------------------
# Records on the model and the off-core inductors
# ---------------------------------------------------------------------------

# Both run outside CI. model-sweeps fits the model at every corner with the
# model bench and then sweeps it across the band; inductor-sweep runs the
# whole-LNA benches on the extracted core with the inductors moved.
.PHONY: model-sweeps inductor-sweep

model-sweeps: venv layout
	-signoff sim $(MAIN) model --samples 0 -j 4 --out build/model-sweeps
	$(BIN)/python3 -m elvon.sweeps build/model-sweeps doc/model_sweeps.rst doc/figures/model_two_tone.png

INDUCTORS := crossings/elvon_inductors.toml

inductor-sweep: venv layout
	-signoff sim $(INDUCTORS) function ac noise stability linearity --samples 0 -j 4 --out build/inductors
	$(BIN)/python3 -m elvon.crossings $(INDUCTORS) build/inductors/spec/values.csv doc/inductors.rst

clean:
	rm -rf build
