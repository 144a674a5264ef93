SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VENV := build/venv
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: test unit signoff pending main-tt bench layout layout-png venv crossings

test: unit layout signoff pending

# the drawn core, from its script
layout:
	mkdir -p build/gds
	$(PYTHON) layout/bq_core.py build/gds/bq_core.gds

# the picture in doc/, from the built GDS
layout-png: layout
	$(PYTHON) layout/render.py build/gds/bq_core.gds doc/bq_core_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# each configuration in signoff/, whole
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# the Python environment of the benches, as CI makes it
venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

main-tt: venv
	$(WITH_VENV) $(MAKE) layout
	$(WITH_VENV) signoff sim signoff/bioquad.toml main --corner tt --out build/sim/main_tt

# one bench at one corner: make bench BENCH=trim CORNER=ss_cold
bench: venv
	$(WITH_VENV) $(MAKE) layout
	$(WITH_VENV) signoff sim signoff/bioquad.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# once, outside CI: each block's shortest bench at the crossings of the ranges, into doc/crossings.md
# A missed row must not stop the table, which counts the misses itself.
crossings: venv
	$(WITH_VENV) $(MAKE) layout
	-$(WITH_VENV) signoff run benches/crossings.toml --only spec -j $(JOBS)
	$(WITH_VENV) python3 benches/crossings_table.py doc/crossings.md
