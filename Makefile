# Jurlo: build, simulate, test.
#   make        builds what the benches need from source: the chop_clock RTL compiled for d_cosim (Icarus)
#   make layout draws a1_core from layout/a1_core.tcl (Magic) into build/layout/: GDS and a PNG (KLayout)
#   make sim    the whole circuit at tt: gain, efficiency and PSRR (the main job), with their figures
#   make test   pytest, then `signoff run` on each configuration under signoff/, then the pending list
#   make blocks the block benches of benches/blk/ at tt (review checks R1, R2, R5 among them), logs in build/blk/
#   make psrr-div20  PSRR at tt with DIV20 = 1 over 200 us (recorded, no limit; about 30 minutes)
#   make mc     PSRR at tt over 10 fixed-seed mismatch samples (recorded in docs/design.md; not CI)
#   make budget the error budget's PSRR beside each whole-circuit psrr_20k of the last `signoff run`
#   make loopgain  the PWM loop's gain in a whole-circuit transient at 0.5 W, tt and ff_cold (review D4; not CI)
#   make duty   gain and efficiency at 48 and 52 % CLK duty, tt and ss_hot (review D13; not CI)
#   make plots  redraws docs/plots/ from the last `signoff run` (needs matplotlib)
#   make tables regenerates the gm/ID and delay tables in sizing/ (about 1.5 minutes on 3 cores)
#   make cases  regenerates the synthetic records in tests/cases/
PYTHON  ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: build/chop_clock.vvp layout

layout: build/layout/a1_core.gds

build/layout/a1_core.gds: layout/a1_core.tcl layout/render.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/a1_core.tcl > magic.log 2>&1 < /dev/null
	@if grep -qE '^Error|Can.t' build/layout/magic.log; then grep -E '^Error|Can.t' build/layout/magic.log; exit 1; fi
	test -s $@
	klayout -b -r layout/render.py -rd gds=build/layout/a1_core.gds -rd png=build/layout/a1_layout.png

build/chop_clock.vvp: rtl/chop_clock.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

sim: all
	$(SIGNOFF) sim signoff/jurlo.toml power --corner tt
	$(SIGNOFF) sim signoff/jurlo.toml psrr --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done
	@echo "== the error budget's PSRR from the block rows, beside the whole-circuit figure (tools/budget.py)"
	$(PYTHON) tools/budget.py table build/signoff/jurlo/spec/values.csv
	@echo "== signoff/pending: the unmet figures and what is not built yet"
	@cat signoff/pending

blocks:
	@mkdir -p build/blk
	@set -e; cd benches/blk; for f in *.sp; do \
	  b=$${f%.sp}; ngspice -b $$f > ../../build/blk/$$b.log 2>&1 || { echo "$$b: ngspice failed"; exit 1; }; \
	  if grep -qiE '^(error|.*fatal)' ../../build/blk/$$b.log; then echo "$$b: errors in build/blk/$$b.log"; exit 1; fi; \
	  grep -E '^[A-Za-z0-9_]+ += ' ../../build/blk/$$b.log | sed "s/^/$$b: /"; \
	done

psrr-div20: all
	$(SIGNOFF) sim signoff/jurlo.toml psrr_div20 --corner tt

mc: all
	$(SIGNOFF) sim signoff/jurlo.toml psrr --corner tt --samples 10 --out build/mc

loopgain: all
	$(SIGNOFF) sim signoff/long/jurlo_long.toml loopgain --out build/loopgain

duty: all
	$(SIGNOFF) sim signoff/long/jurlo_long.toml power --corner tt,ss_hot --out build/duty

budget:
	$(PYTHON) tools/budget.py table build/signoff/jurlo/spec/values.csv

plots:
	$(PYTHON) tools/plots.py

tables:
	$(PYTHON) sizing/tables.py -j 3

cases:
	$(PYTHON) tests/make_cases.py

clean:
	rm -rf build

.PHONY: all sim test blocks psrr-div20 mc loopgain duty budget plots tables cases clean
