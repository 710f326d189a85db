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

test: pytest signoff-all pending

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

# Drawn from schematic runs at tt; the PNGs are committed with this rule.
figures: venv
	signoff sim $(MAIN) ac --corner tt --samples 0 --out build/figures/ac
	signoff sim $(MAIN) noise --corner tt --samples 0 --out build/figures/noise
	$(BIN)/python3 -m elvon.plots build/figures/ac/spec/ac/tt build/figures/noise/spec/noise/tt doc/figures

clean:
	rm -rf build
