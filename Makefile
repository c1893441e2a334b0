SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all reference test pytest signoff headroom target tables plots lock clean

all: reference

# Whole macro at tt: production trim, then VREF from -20 to 100 C
reference:
	$(PYTHON) -m talgap.reference --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@set -o pipefail; status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# Drain margin of every analog MOS at the headroom corners
headroom:
	$(PYTHON) -m talgap.headroom ss ff

# Zero-TC output of the centre code at tt, written to cells/talgap_target.spice
target:
	$(PYTHON) -m talgap.target --write

tables:
	$(PYTHON) sizing/sweep.py

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec

# Datasheet curves in doc/plots
plots:
	$(PYTHON) -m talgap.plots
