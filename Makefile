# Jurlo: build, simulate, test.
#   make setup  checks the tools and installs the Python modules the project imports, if missing (pip)
#   make        builds what the benches need from source: the chop_clock RTL compiled for d_cosim (Icarus), the
#               real-number model under Verilator (build/model/jurlo_model) and A1's layout
#   make layout draws a1_core from layout/a1_core.tcl (Magic) into build/layout/: GDS and a PNG (KLayout)
#   make sim    the whole circuit at tt: gain, efficiency and PSRR (the main job), with their figures
#   make test   pytest, then `signoff run` on each configuration under signoff/, then the pending list
#   make blocks the block benches of benches/blk/ at tt (review checks R1, R2, R5 among them), logs in build/blk/
#   make psrr-div20  PSRR at tt with DIV20 = 1 over 200 us (recorded, no limit; about 30 minutes)
#   make mc     PSRR at tt over 10 fixed-seed mismatch samples (recorded in docs/design.md; not CI)
#   make budget the error budget's PSRR beside each whole-circuit psrr_20k of the last `signoff run`
#   make loopgain  the PWM loop's gain in a whole-circuit transient at 0.5 W, tt and ff_cold (review D4; not CI)
#   make duty   gain and efficiency at 48 and 52 % CLK duty, tt and ss_hot (review D13; not CI)
#   make effcurve  efficiency against output power at tt, four levels to 0.5 W, and its plot (25 minutes, 4 cores)
#   make curves the model's PSRR against frequency and THD+N against power and frequency at tt, and their plots
#   make plots  redraws docs/plots/ from the last `signoff run` (needs matplotlib)
#   make datasheet RUN=NAME ABOUT='...'  docs/datasheet.md's tables from the last `signoff run` of both configurations
#   make tables regenerates the gm/ID and delay tables in sizing/ (about 1.5 minutes on 3 cores)
#   make cases  regenerates the synthetic records in tests/cases/
PYTHON  ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: build/chop_clock.vvp build/model/jurlo_model layout

# The tools the builds, benches and sign-off call: a missing one fails here. The Python modules that tools/ and
# tests/ import are installed with pip where missing; a Python that is externally managed (PEP 668) is not forced,
# and the message names the two ways round it.
TOOLS := ngspice iverilog vvp verilator yosys magic klayout netgen signoff
PYMODULES := numpy pytest matplotlib
setup:
	@for t in $(TOOLS); do command -v $$t >/dev/null || \
	  { echo "setup: $$t is not installed; it comes with the machine's image" >&2; exit 1; }; done
	@command -v $(PYTHON) >/dev/null || { echo "setup: no $(PYTHON)" >&2; exit 1; }
	@missing=$$($(PYTHON) -c 'import importlib.util as u, sys; \
	  print(" ".join(m for m in sys.argv[1:] if u.find_spec(m) is None))' $(PYMODULES)) || exit 1; \
	if [ -n "$$missing" ]; then \
	  echo "setup: installing $$missing for $(PYTHON)"; \
	  out=$$($(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $$missing 2>&1) || { \
	    printf '%s\n' "$$out" >&2; \
	    echo "setup: pip could not install $$missing for $(PYTHON). Where it is externally managed (PEP 668)," \
	      "install them as the system's packages, or make a venv (python3 -m venv --system-site-packages" \
	      "build/venv) and run make PYTHON=build/venv/bin/python" >&2; \
	    exit 1; }; \
	fi
	@$(PYTHON) -c 'import sys; [__import__(m) for m in sys.argv[1:]]' $(PYMODULES) || \
	  { echo "setup: $(PYTHON) still cannot import $(PYMODULES)" >&2; exit 1; }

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

model: build/model/jurlo_model

# no -march=native (gcc 12.2 miscompiles under it on some hosts); Verilator's own -O3 and -Os flags only
build/model/jurlo_model: $(wildcard model/*.sv) rtl/chop_clock.sv
	@rm -rf build/model && mkdir -p build/model
	verilator --binary -j 2 -O3 --timescale 1ns/1ps -Wno-fatal --top-module tb_model -Mdir build/model/obj \
	  $(wildcard model/*.sv) rtl/chop_clock.sv -o jurlo_model > build/model/verilator.log 2>&1 || \
	  { tail -30 build/model/verilator.log; exit 1; }
	cp build/model/obj/jurlo_model $@

# the model's curves from the tt parameters of the last `signoff run` (the nominal run's first draw)
curves: setup all
	$(PYTHON) tools/model_curves.py --params build/signoff/jurlo/spec/model/tt/params_1.txt --dir build/curves
	$(PYTHON) tools/plots.py curves build/curves docs/plots

sim: setup all
	$(SIGNOFF) sim signoff/jurlo.toml power --corner tt
	$(SIGNOFF) sim signoff/jurlo.toml psrr --corner tt

test: setup all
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

# The four levels of signoff/long/effcurve.toml's rows, run alone: the rows' own sweep would add the default run.
# Run side by side on 4 cores. The locked 0.5 W rows are judged at the lower levels too and miss there, so
# signoff's exit status 1 is let through, and the run is judged by its figures: plots.py fails unless all four
# points are in.
EFF_VINPK := 0.106,0.212,0.319,0.425
effcurve: setup all
	@st=0; $(SIGNOFF) sim signoff/long/effcurve.toml power --corner tt --at vinpk=$(EFF_VINPK) -j 4 \
	  --out build/effcurve || st=$$?; if [ $$st -gt 1 ]; then echo "effcurve: signoff sim exited $$st"; exit $$st; fi
	$(PYTHON) tools/plots.py effcurve build/effcurve/spec/values.csv docs/plots

# Review E4's run-time table: the psrr deck at tt, sample 1, under the step settings of RT_SETTINGS
# (NAME:RELTOL:MAXSTEP:TRTOL[:BYPASS], bypass off where not given), each one ngspice process, side by side;
# then the device count of each cell.
# The sign-off's own psrr runs at tt come first: they make the run folder the settings start from.
RT_SETTINGS := base:1e-3:1n:1 r3e-4:3e-4:1n:1 r1e-4:1e-4:1n:1 r1e-4_h5:1e-4:5n:1 r1e-4_h5_t7:1e-4:5n:7 \
  r3e-4_byp:3e-4:1n:1:1 base_byp:1e-3:1n:1:1
runtime: setup all
	$(SIGNOFF) sim signoff/jurlo.toml psrr --corner tt --out build/runtime/signoff
	$(PYTHON) tools/runtime.py run --template build/runtime/signoff/spec/psrr/tt_sample_1 \
	  --spice build/runtime/signoff/spice --out build/runtime/settings -j 7 $(addprefix --setting ,$(RT_SETTINGS))
	$(PYTHON) tools/runtime.py devices build/runtime/signoff/spec/psrr/tt_sample_1/cells.spice \
	  build/runtime/signoff/spec/psrr/tt_sample_1/run.sp

datasheet:
	@test -n "$(RUN)" -a -n "$(ABOUT)" || { echo "datasheet: give RUN=NAME ABOUT='what the run was'" >&2; exit 1; }
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --run-about "$(ABOUT)"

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

.PHONY: all setup model curves runtime datasheet sim test blocks psrr-div20 mc loopgain duty effcurve budget plots tables cases clean
