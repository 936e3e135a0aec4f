# Jurlo: build, simulate, test.
#   make        builds what the benches need from source: the chop_clock RTL compiled for d_cosim (Icarus)
#   make sim    the whole circuit at tt: gain, efficiency and PSRR (the main job), with their figures
#   make test   pytest, then `signoff run` on each configuration under signoff/, then the pending list
#   make tables regenerates the gm/ID and delay tables in sizing/ (about 1.5 minutes on 3 cores)
#   make cases  regenerates the synthetic records in tests/cases/
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: build/chop_clock.vvp

build/chop_clock.vvp: rtl/chop_clock.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

sim: all
	$(SIGNOFF) sim signoff/jurlo.toml power --corner tt
	$(SIGNOFF) sim signoff/jurlo.toml psrr --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done
	@echo "== signoff/pending: the unmet figures and what is not built yet"
	@cat signoff/pending

tables:
	$(PYTHON) sizing/tables.py -j 3

cases:
	$(PYTHON) tests/make_cases.py

clean:
	rm -rf build

.PHONY: all sim test tables cases clean
