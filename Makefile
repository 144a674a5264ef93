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

.PHONY: mismatch

# once, outside CI: the mismatch record of our own rows at typical, which CI also runs, and of test mode at ss_cold, into doc/records/mismatch.md
# A missed sample must not stop the table, which counts the misses itself.
mismatch: venv
	$(WITH_VENV) $(MAKE) layout
	-$(WITH_VENV) signoff run benches/mismatch.toml --only spec -j $(JOBS)
	$(WITH_VENV) python3 benches/mismatch_table.py doc/records/mismatch.md "commit $$(git rev-parse --short HEAD)"

.PHONY: once-record

# once, outside CI: the single trim at test over 30 samples at ss_cold and ff_hot in both ranges, into doc/records/once.md
# A missed sample must not stop the table, which lists the misses itself.
once-record: venv
	$(WITH_VENV) $(MAKE) layout
	-$(WITH_VENV) signoff run benches/once.toml --only spec -j $(JOBS)
	$(WITH_VENV) python3 benches/once_table.py doc/records/once.md "commit $$(git rev-parse --short HEAD)"

.PHONY: plots supply

# the datasheet's plots from a results folder: make plots RESULTS=... RUN="CI run of commit ..."
RESULTS ?= build/signoff/bioquad/spec
plots: venv
	$(WITH_VENV) python3 doc/plots.py $(RESULTS) $(if $(RUN),--run "$(RUN)")

# once, outside CI: f0 against supply at the code trimmed at 1.80 V, into doc/supply.md
# A missed row must not stop the table, which gives the f3db of every run.
SUPPLY_RUN ?= build/sim/supply
SUPPLIES ?= 1.62,1.71,1.80,1.89,1.98
supply: venv
	$(WITH_VENV) $(MAKE) layout
	-$(WITH_VENV) signoff sim benches/supply.toml supply --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --at vdd=$(SUPPLIES) -j $(JOBS) --out $(SUPPLY_RUN)
	$(WITH_VENV) python3 benches/supply_table.py $(SUPPLY_RUN) doc/supply.md

.PHONY: counter flow

# the test-mode counter's bench and reset test in Icarus
counter: venv
	$(WITH_VENV) signoff sim signoff/bioquad.toml counter --corner tt --out build/sim/counter

# the counter through the stock OpenROAD flow, timed at the slow and fast corners
flow: venv
	$(WITH_VENV) signoff sim signoff/bioquad.toml flow --corner tt --out build/sim/flow

.PHONY: model-records model-codes model-thd model-mismatch

# once, outside CI: long records on the model in both ranges, each into doc/records/
# A failed corner must not stop its table, which lists the failure.
MODEL_CORNERS ?= tt,ss_cold,ff_hot,ss_hot,ff_cold
MODEL_JOBS ?= 3
MODEL_SAMPLES ?= 16
MODEL_BANDS ?= 4,1
model-records: model-codes model-thd model-mismatch

model-codes model-thd model-mismatch: model-%: venv
	$(WITH_VENV) $(MAKE) layout
	-$(WITH_VENV) signoff sim benches/model_records.toml model_$* --corner $(MODEL_CORNERS) --at band_mhz=$(MODEL_BANDS) \
		--samples $(if $(filter mismatch,$*),$(MODEL_SAMPLES),0) -j $(MODEL_JOBS) --out build/sim/model_$*
	$(WITH_VENV) python3 -m bioquad.model_records table $* build/sim/model_$* doc/records/model_$*.md --command "make model-$*"

.PHONY: stab-codes

# once, outside CI: both common-mode loops at each of the 16 codes, at ff_hot in the 1 MHz range
stab-codes: venv
	$(WITH_VENV) $(MAKE) layout
	$(WITH_VENV) signoff sim benches/stab_codes.toml stab_codes --corner ff_hot --at band_mhz=1 --out build/sim/stab_codes
	grep -h "^bits" build/sim/stab_codes/spec/stab_codes/*/run.log
