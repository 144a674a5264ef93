SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending main-tt bench

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# each configuration in signoff/, whole
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

main-tt:
	signoff sim signoff/bioquad.toml main --corner tt --out build/sim/main_tt

# one bench at one corner: make bench BENCH=trim CORNER=ss_cold
bench:
	signoff sim signoff/bioquad.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)
