# ---------------------------------------------------------------------------
# Makefile   ELVON build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= /usr/bin/python3
VENV     := build/venv
BIN      := $(CURDIR)/$(VENV)/bin
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/elvon.toml

export PATH := $(BIN):$(PATH)

.PHONY: all venv pytest signoff signoff-all pending figures test clean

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

# Drawn from runs at tt on the extracted blocks with elvon_lna's wire
# estimates; the PNGs are committed with this rule.
figures: venv layout
	signoff sim $(MAIN) ac --corner tt --samples 0 --out build/figures/ac
	signoff sim $(MAIN) noise --corner tt --samples 0 --out build/figures/noise
	$(BIN)/python3 -m elvon.plots build/figures/ac/spec/ac/tt build/figures/noise/spec/noise/tt doc/figures "extracted blocks"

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

clean:
	rm -rf build
