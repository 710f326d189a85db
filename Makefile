# ---------------------------------------------------------------------------
# Makefile   ELVON build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= /usr/bin/python3
VENV     := build/venv
BIN      := $(CURDIR)/$(VENV)/bin
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/elvon.toml

export PATH := $(BIN):$(PATH)

.PHONY: all venv pytest signoff signoff-all pending figures datasheet test clean coils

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

# signoff exits 1 on SIGNOFF FAIL and 2 on ERROR, so either stops make.
# Every configuration reads the drawn GDS, which is never committed.
signoff: venv layout
	signoff run $(MAIN)

signoff-all: venv layout lna-netlist
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: layout antenna pytest coil-check lna-check lna-netlist signoff-all pending

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

# The datasheet's table takes every row of both configurations from their
# own runs, signoff/elvon.toml on the lumped coils and elvon_coils.toml on
# the drawn coils' models, with the mismatch samples of rows gain_mismatch
# and iip3_mismatch.
# The curves come from the drawn coils' runs. FIGURE_SOURCE names the
# netlist of the runs in each footer, and schematic adds --schematic. The
# PNGs are committed.
FIGURE_SOURCE   ?= extracted core
FIGURE_FLAGS    ?= $(if $(filter schematic,$(FIGURE_SOURCE)),--schematic)
FIGURE_RUNS     := build/figures
FIGURE_CONFIGS  := $(MAIN) signoff/elvon_coils.toml
CURVE_CONFIG    := signoff/elvon_coils.toml

figure_command = $(strip signoff sim $(1) $(2) $(3) $(FIGURE_FLAGS))
figure_folder  = $(FIGURE_RUNS)/$(basename $(notdir $(1)))/$(2)

# signoff sim exits 1 when a row fails or is not measured, and the curves
# are still wanted then. A run that left no raw file stops elvon.plots.
define figure_run
$(call figure_command,$(1),$(2),$(3)) -j 4 --out $(call figure_folder,$(1),$(2)) || test $$? -eq 1
echo "$(call figure_command,$(1),$(2),$(3))" > $(call figure_folder,$(1),$(2))/command
endef

define figure_runs
$(call figure_run,$(1),ac,--samples 30)
$(call figure_run,$(1),noise,--samples 0)
$(call figure_run,$(1),stability,--samples 0)
$(call figure_run,$(1),startup,--samples 0)
$(call figure_run,$(1),function,--samples 0)
$(call figure_run,$(1),linearity,--samples 0)
endef

figures: venv layout
	$(call figure_runs,$(MAIN))
	$(call figure_runs,signoff/elvon_coils.toml)
	$(call figure_run,signoff/elvon_coils.toml,linearity_short,--samples 30)
	$(BIN)/python3 -m elvon.plots $(CURVE_CONFIG) $(FIGURE_RUNS)/$(basename $(notdir $(CURVE_CONFIG))) \
	    doc/figures "$(FIGURE_SOURCE), drawn coils"

# The electrical characteristics and the model's tables of doc/datasheet.rst,
# from the runs of figures and model-sweeps.
datasheet: figures model-sweeps layout-figures
	$(BIN)/python3 -m elvon.datasheet $(FIGURE_RUNS) build/model-sweeps doc $(FIGURE_CONFIGS)

# ---------------------------------------------------------------------------
# Block layouts
# ---------------------------------------------------------------------------

# Every script in layout/ draws the block of its name; layout/kit holds
# their shared basics and the snapshot script.
# GDS is never committed, so test builds it first.
PDK_ROOT      ?= /opt/pdk
KLAYOUT_TECH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes its preprocessed code to a fixed name in
# the temporary folder and removes it after, so two builds side by side (as
# signoff builds its faults) break each other. Each tree gets its own.
KLAYOUT_TMP   := $(CURDIR)/build/tmp
KLAYOUT       := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r
DRAWN         := $(basename $(notdir $(wildcard layout/*.py)))
GDS           := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout layout-figures

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit/__init__.py
	$(KLAYOUT) $<

# the core places the drawn blocks, and the whole IP the core and the coils
build/gds/elvon_core.gds: $(filter build/gds/lna_%.gds,$(GDS))
build/gds/elvon_lna.gds: build/gds/elvon_core.gds $(filter build/gds/coil_%.gds,$(GDS))

layout-figures: layout
	@for cell in $(DRAWN); do \
	    $(KLAYOUT) layout/kit/snapshot.py -rd gds=build/gds/$$cell.gds \
	        -rd png=doc/figures/layout_$$cell.png || exit $$?; \
	done

# ---------------------------------------------------------------------------
# Drawn coils
# ---------------------------------------------------------------------------

# Each coil_*.py draws one inductor2 at the geometry of cells/coils.spice.
# coil_netlist.py writes the coil's own extracted netlist, which the coil
# configurations simulate, with w, s and d from the kit's LVS deck and the
# turns counted on the drawn TopMetal2.
PYTHON_EXE     ?= /opt/eda/bin/python3
COILS          := $(basename $(notdir $(wildcard layout/coil_*.py)))
COIL_NETLISTS  := $(COILS:%=build/extracted_own/%.spice)

layout: $(COIL_NETLISTS)

$(COILS:%=build/gds/%.gds): layout/kit/coils.py cells/coils.spice

build/extracted_own/%.spice: build/gds/%.gds layout/kit/coil_netlist.py
	$(PYTHON_EXE) layout/kit/coil_netlist.py $< $@

# signoff counts no capacitance inside the inductor2 model, so it refuses
# the own netlists and runs no coil row on them. coil-check stands in: the
# model's capacitance at each drawn geometry against half of Magic's, and
# each coil's bench on its own netlist against the rows' limits.
.PHONY: coil-check

coil-check: venv layout
	@for cell in $(COILS); do \
	    $(BIN)/python3 layout/kit/coil_check.py build/gds/$$cell.gds build/extracted_own/$$cell.spice || exit $$?; \
	done

# ---------------------------------------------------------------------------
# Whole IP: wires and coupling
# ---------------------------------------------------------------------------

# lna_include.py reads the whole GDS and writes, under build/layout, the
# drawn coils' subcircuits with the wires from the core's pins and the K
# lines of the coils as placed (signoff/elvon_coils.toml includes it), and
# the same with the coupling at twice its value and at twice with the
# other sign. With --own it writes the whole IP's own netlist to
# build/extracted_own from Magic's core and the wires' R and C, with its K
# lines. That step extracts the core, which a planted block fault makes
# fail, so it stays out of make layout, which the faults build.
LNA_INCLUDE := build/layout/elvon_lna_coils.spice
LNA_OWN     := build/extracted_own/elvon_lna.spice

layout: $(LNA_INCLUDE)

$(LNA_INCLUDE): build/gds/elvon_lna.gds layout/kit/lna_include.py layout/kit/coupling.py \
                cells/coils.spice cells/inductor2.spice
	$(PYTHON_EXE) layout/kit/lna_include.py build/gds/elvon_lna.gds build/layout

.PHONY: lna-netlist

lna-netlist: $(LNA_OWN)

$(LNA_OWN): $(LNA_INCLUDE) build/gds/elvon_core.gds
	signoff extract signoff/elvon_core.toml elvon_core
	$(PYTHON_EXE) layout/kit/lna_include.py --own build/gds/elvon_lna.gds build/layout

# The lumped coil_ls of signoff/elvon.toml carries the drawn Ls path's
# resistance as ls_path_r, and its coil_l2 the drawn LD2 lead's R and L
# (cells/coils_lumped.spice). lna-check stops when a drawn wire has moved
# more than 5 percent from them.
.PHONY: lna-check

lna-check: layout
	$(PYTHON_EXE) layout/kit/lna_include.py --check-lumped build/layout

# ---------------------------------------------------------------------------
# Antenna rules
# ---------------------------------------------------------------------------

# signoff runs no antenna rules, so antenna runs the kit's antenna deck on
# every drawn GDS, one thread each, and stops on any violation or on a run
# that it cannot read. The check must then catch the planted dummy gate:
# lna_bias is patched and rebuilt with the core in a copy under build/,
# from the blocks already built, and exit 1 (violations found) is required.
ANTENNA_CHECK := $(PYTHON_EXE) layout/kit/antenna_check.py
ANTENNA_FAULT := tests/faults/antenna_dummy_gate.patch
ANTENNA_COPY  := $(CURDIR)/build/antenna_fault

.PHONY: antenna

antenna: layout
	$(ANTENNA_CHECK) $(GDS)
	rm -rf $(ANTENNA_COPY) && mkdir -p $(ANTENNA_COPY)/build
	cp -r layout cells $(ANTENNA_COPY)/
	cp -r build/gds $(ANTENNA_COPY)/build/
	patch -d $(ANTENNA_COPY) -p1 --batch --quiet < $(ANTENNA_FAULT)
	cd $(ANTENNA_COPY) && for cell in lna_bias elvon_core; do \
	    $(KLAYOUT) layout/$$cell.py || exit $$?; \
	done
	@status=0; $(ANTENNA_CHECK) --run-dir $(ANTENNA_COPY)/antenna \
	    $(ANTENNA_COPY)/build/gds/elvon_core.gds || status=$$?; \
	if [ $$status -ne 1 ]; then \
	    echo "antenna: $(ANTENNA_FAULT) not caught (exit $$status)"; exit 1; \
	fi; \
	echo "antenna: $(ANTENNA_FAULT) caught"

# ---------------------------------------------------------------------------
# Coil values
# ---------------------------------------------------------------------------

# Rewrites the generated block of cells/coils.spice from the coil model at
# each geometry and writes the coil record. Run it after every change of a
# coil's geometry; the result is committed.
coils: venv
	$(BIN)/python3 -m elvon.coils cells/coils.spice doc/coils.rst

# ---------------------------------------------------------------------------
# Corner crossings
# ---------------------------------------------------------------------------

# Run by hand, outside CI, on the schematic. The blocks and the whole LNA
# run with the lumped coils, and the whole LNA again with the drawn coils'
# models. A missed row is marked in the table; a run that leaves a figure
# out stops the table.
CROSSINGS := crossings/elvon_crossings.toml
CROSSING_LNA_BENCHES := headroom ac noise linearity
CROSSING_BENCHES := block_cg block_cascode block_follower block_bias $(CROSSING_LNA_BENCHES)

.PHONY: crossings

crossings: venv
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --schematic --samples 0 -j 6 --out build/crossings
	-signoff sim $(CROSSINGS) $(CROSSING_LNA_BENCHES) -D coils=drawn --schematic --samples 0 -j 6 \
	    --out build/crossings_drawn
	$(BIN)/python3 -m elvon.crossings $(CROSSINGS) build/crossings/spec/values.csv \
	    --drawn build/crossings_drawn/spec/values.csv doc/crossings.rst

# ---------------------------------------------------------------------------
# Records on the model and the coil sweep
# ---------------------------------------------------------------------------

# Both run outside CI. model-sweeps fits the model at every corner with the
# model bench and then sweeps it across the band; inductor-sweep runs the
# whole-LNA benches on the extracted core with the drawn coils moved.
.PHONY: model-sweeps inductor-sweep

model-sweeps: venv layout
	-signoff sim $(MAIN) model --samples 0 -j 4 --out build/model-sweeps
	$(BIN)/python3 -m elvon.sweeps build/model-sweeps doc/model_sweeps.rst doc/figures/model_two_tone.png

INDUCTORS := crossings/elvon_inductors.toml

inductor-sweep: venv layout
	-signoff sim $(INDUCTORS) function ac noise stability linearity --samples 0 -j 4 --out build/inductors
	$(BIN)/python3 -m elvon.crossings $(INDUCTORS) build/inductors/spec/values.csv doc/inductors.rst

# Outside CI: the small-signal rows of the drawn-coil configuration with
# every coupling factor of the whole IP at twice its value, with its own
# sign and with the other.
COUPLING := crossings/elvon_coupling.toml

.PHONY: coupling-sweep

coupling-sweep: venv layout
	-signoff sim $(COUPLING) ac stability -D coupling=x2 --samples 0 -j 4 --out build/coupling_x2
	-signoff sim $(COUPLING) ac stability -D coupling=neg2 --samples 0 -j 4 --out build/coupling_neg2
	$(BIN)/python3 -m elvon.crossings $(COUPLING) build/coupling_x2/spec/values.csv \
	    --drawn build/coupling_neg2/spec/values.csv doc/coupling.rst

clean:
	rm -rf build
