# Jurlo

Jurlo is a filterless class-D speaker amplifier IP on SKY130. It drives a bridge-tied speaker (8 ohm in series
with 44 uH) from a PVDD of 4.5 to 5.5 V, with AVDD 1.7 to 1.9 V, over -40 to 85 C, at a gain of four. Its loop
is second order with AD-mode PWM at 2.1 MHz, and its main figure is a power-supply rejection of at least 70 dB at
20 kHz, reached by chopping the input resistors, the feedback resistors and the first integrator at f_sw/21
(100 kHz), on alternate carrier peaks, after "A Chopper Class-D Amplifier for PSRR Improvement Over the Entire
Audio Band" (IEEE JSSC, 2022), sections II to IV.

Built so far: every analog block as hand-sized transistors at the five corners of the locked limits, A1's core
drawn (layout/a1_core.tcl) and simulated from its extracted layout in every whole-circuit bench, the
chopping-clock logic as synthesisable SystemVerilog run inside the transistor simulation, with its own bench, reset
test and OpenROAD flow, a real-number model of the whole amplifier under Verilator (model/) whose parameters come
from block simulations at each corner, the error budget (tools/budget.py) with its block rows, and the design
reviews' cases as project rows. docs/datasheet.md gives every row's figure with its source; signoff/pending lists
every unmet row and what is not built yet.

Pins: `jurlo INP INN CLK RST_N DIV20 OUTP OUTN AVDD AGND PVDD PGND`. DIV20 (divide-by-20 for test) has a pull-down
(~0.3 Mohm): left floating it reads 0. CLK is 2.1 MHz at AVDD swing with a duty of
50 +- 0.1 % (the carrier turns a duty error into an offset of ~19 mV per 0.1 %: review D13, open).

## Block diagram

```
            CH_in (boot)   R_IN 25k        X   CH_vir   S    +---- C1 20p (reset while EN = 0) --+
  INP/INN --[LV]-----+--[res_high_po]--+----[LV]-------+--[A1: chopped folded cascode, SC CMFB]--+-- O1 --[A2 integrator]-- O2 --+
  (100 ohm)          |    R_FB 100k    |                                                                                        |
  OUTP/OUTN -[1k]-[HV CH_fb]--[res_high_po]+      CLK --[carrier: CLK through R_t into C_t, leak R]-- TRI --> (passive sums) --> [comparator: one lvt pair]
      ^               ^                                                                                                        | PWM, PWMB
      |     CHOP_HV <-[level shifters, PVDD drivers]<--+                                                                       v
      |                                                +<--[delay: t_pwm replica]<--CHOP--[chop_clock: /21, /20 on DIV20]<--CLK, RST_N
      |     CHOPLV  <-[replica: shifter + driver + R_FB RC]<--+                           | EN
      +------------------------------------------------------------- [H-bridge: UVLO, level shifters, dead time, tapered drivers] <--+
  bias: constant-gm cell with start-up, four 10 uA branches, VCM = AVDD/2 buffered.
```

| block | file | what it is |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, 10 uA branches, buffered VCM |
| a1_core | cells/a1_core.spice with a1_ota, a1_cmfb, a1_chin, a1_chvir, a1_bsw, a1_res; drawn by layout/a1_core.tcl | CH_in (bootstrapped), R_IN 2 units, R_FB 8 units, CH_vir (bootstrapped), A1 (chopped folded cascode, NMOS pair, sinks chopped too, switched-capacitor CMFB), C1 20 pF a side as 16 MIM units |
| a2 | cells/a2.spice | second integrator: two-stage Miller OTA, lvt pair, continuous CMFB, R2 100 k, C2 24 pF with Rz |
| carrier | cells/carrier.spice | triangle from CLK through res_high_po into MIM, fully differential with CMFB and a leak resistor, held until chop_clock's TREL and started with a half-slope first half period |
| comparator | cells/comparator.spice | one lvt pair behind passive res_high_po sums, a mirror and its copy as second and third stages, hysteresis, PWM and PWMB |
| fb_chopper | cells/fb_chopper.spice with cells/hv_*.spice | CH_fb (g5v0d10v5 transmission gates on reduced-swing gate rails, sense lines with 1 kohm and 20 pF), t_pwm delay, level shifters, PVDD drivers, the replica making CHOPLV |
| hbridge | cells/hbridge.spice with cells/hv_*.spice | UVLO, level shifters, break-before-make dead time, taper-4 drivers with cascoded last stages (gates between PVDD/24 and 23/24 PVDD), 10 mm pfet and 6 mm nfet switches |
| chop_clock | rtl/chop_clock.sv, run through cells/chop_clock.spice | RST_N synchroniser and the carrier's release TREL, EN 3 CLK periods later, /21 (/20 on DIV20) chopping clock from 1 period after EN, by ngspice's d_cosim in Icarus |
| top | cells/jurlo.spice | `jurlo INP INN CLK RST_N DIV20 OUTP OUTN AVDD AGND PVDD PGND` |

## Results

**Run S11** (the figures below): `.ci/run` on a clean clone of commit cf92d6b with shared/ beside it and an empty
HOME, 8 cores, 2026-12-24: exit 0, SIGNOFF PASS for a1, SIGNOFF OPEN for jurlo (every failure is on
signoff/pending), 81 minutes of wall time and 573 minutes of CPU (docs/runtime.md; run S12, the same on commit b56a12b, took 94
minutes and 669 minutes of CPU, run S13, on commit 68b1b3b, 120 minutes and 889, and run S14, on commit 379b3a1, 88 minutes and 637, for the same figures). Five corners (tt; ss_cold: ss,
1.7 V, 4.5 V, -40 C, res and cap high; ss_hot: the same at 85 C; ff_cold: ff, 1.9 V, 5.5 V, -40 C, low; ff_hot:
the same at 85 C), two fixed-seed mismatch samples a corner where a row has them, A1 extracted in every
whole-circuit bench, every whole-circuit bench from power-up; no run needed ngspice's transient fallback.
docs/datasheet.md has every row of S11 (generated from it). **A1**: `signoff run signoff/a1.toml` in the same run:
SIGNOFF PASS.

PSRR: of the ten transistor figures, the two at ff_hot measure (their 20 kHz bin 20.5 and 11.7 dB above the floor
bins); the other eight bound the PSRR rather than measure it (seven within 10 dB of their floor, ss_hot sample 1's
bin 11.5 dB under it): the floor is the solver's (review D9), and the setting that clears it everywhere does not
fit CI (psrr_floor, signoff/pending). CI's time: 81-120 minutes on the faster of this workplace's 8-core machines (S11 to S14,
at the limit in S13); it does not fit the slower ones (2.5-2.75x a core) nor a 2-core machine (docs/runtime.md).

The specification's rows (signoff/jurlo.limits.toml), run S11:

| row | limit | figure | worst where | status |
|---|---|---|---|---|
| PSRR at 20 kHz, 200 mVpp on PVDD | >= 70 dB | tt 89.73 / 93.45, ss_cold 89.43 / 81.91, ss_hot 97.46 / 79.91, ff_cold 86.12 / 91.76, ff_hot 86.49 / 88.33 dB (samples 1 / 2); floors 95.94 / 98.54, 90.55 / 85.97, 85.99 / 84.77, 95.37 / 95.13, 106.95 / 100.01 dB | 79.91 dB, ss_hot sample 2 | met (eight bounds: see above) |
| PSRR at 20 kHz, stretch | >= 79 dB | as above | 79.91 dB, ss_hot sample 2 (a bound) | met (stretch) |
| gain at 20 kHz | 12.0 +- 0.5 dB | tt 12.167, ss_cold 12.184, ss_hot 12.206, ff_cold 12.124, ff_hot 12.144 dB | 12.206 dB, ss_hot | met |
| efficiency at 0.5 W, both supplies | >= 75 % | tt 85.9, ss_cold 86.6, ss_hot 83.4, ff_cold 87.9, ff_hot 85.3 % | 83.4 %, ss_hot | met |
| skew, feedback against virtual-ground chopper | <= 2 ns | 0.188 to 0.408 ns (with mismatch 0.176 to 0.422) | ff_hot | met |
| idle power, both supplies | <= 26 mW | 9.90 mW | tt | met |
| phase margin, A1's common-mode loop | >= 45 deg | 86.2 to 90.0 deg | ff_cold | met |
| phase margin, A2 | >= 45 deg | 89.5 to 102.3 deg | ff_hot | met |
| phase margin, PWM loop (stand-in) | >= 45 deg | 62.4 to 71.6 deg (unity gain 368.0 to 425.1 kHz) | ff_hot | met |
| bias start-up after 1 us and 1 ms ramps | <= 5 % | 0.045 to 0.111 % | tt | met |
| THD+N at 1 kHz and 0.5 W, 20 kHz band (model, with its noise estimate) | <= -70 dB | -89.8 to -79.9 dB (worst of two mismatch draws a corner) | ss_hot | met |
| PSRR at 217 Hz, stretch (model) | >= 100 dB | 94.1 to 102.3 dB | ff_cold | missed (stretch) |
| model against transistors, PSRR at 20 kHz, tt (goal) | within 3 dB | model 98.18 dB against the transistors' 91.59 dB (89.73 / 93.45, bounds): 6.59 dB | tt | unmet, listed |
| logic: self-checking bench / Icarus reset test | 0 / 0 | 0 / 0 | | met |
| stock OpenROAD flow of chop_clock (sky130hd, slow and fast, 5 % derate) | 0 violations, slack >= 0 | 0; setup +0.674 ns, hold +0.111 ns | | met |

![A1's core as drawn](docs/plots/a1_layout.png)

The plots come from earlier runs: **E1**, `make effcurve` at commit 4ce02ae (four transistor runs at tt);
**C1**, `make curves` (the model at tt, draw 1 of run M1's nominal parameters, commit facea30); **S2**, the
first cut's `signoff run` at commit c49ca7e (four corners, A1 schematic).

Efficiency against output power at tt (run E1, transistors) and the model's PSRR against frequency and THD+N
against output power and frequency at tt (run C1):
![Efficiency against output power](docs/plots/efficiency_tt.png)
![PSRR against frequency, model](docs/plots/psrr_freq.png)
![THD+N against output power, model](docs/plots/thdn_power.png)
![THD+N against frequency, model](docs/plots/thdn_freq.png)

Plots of the first cut (run S2; `make plots` redraws them from the last `signoff run`):
![PSRR per corner and seed](docs/plots/psrr_corners.png)
![0.5 W at tt](docs/plots/power_tt.png)

The project's rows for the design reviews' findings (docs/review.md has every case; signoff/inc/ has the rows),
run S11 (A1's row from its own sign-off in the same run):

| row | limit | figure | status |
|---|---|---|---|
| A1 alone, gain at 20 kHz, extracted (signoff/a1.toml) | 11.3 to 12.1 dB | 11.44 to 11.79 dB | met |
| error budget: CH_fb path / CH_in mismatch after chopping, A1's chopped CMRR | <= 3.51 / 1.97 ohm, >= 83.98 dB | 0.69-2.44 / 0.035-0.123 ohm, 102.0-112.8 dB | met |
| the psrr record's floor (D9) | >= 89 dB | 84.8 to 107.0 dB | missed at ss_cold sample 2 and ss_hot, listed |
| skew asymmetry of the two chop directions (R7), with mismatch | <= 0.3 ns | 0.036 to 0.154 ns (0.035 to 0.223) | met |
| device stress: CH_fb gate drive (D1) | <= 5.5 V | 4.12-4.96 V at 0.5 W, 4.16 V idle at tt | met |
| device stress: g5v0d10v5 gate drive, fb_chopper and the bridge | <= 5.6 V | 4.53-5.53 V at 0.5 W, 5.03 V idle at tt | met |
| device stress: 1.8 V devices of the bootstrapped switches | <= 1.95 V | 2.17-2.22 V at 0.5 W, 2.07 V idle at tt | missed, listed |
| stability of A2's CM loop, the carrier's DM and CM loops, the VCM follower (D3) | >= 45 deg | 83.6-95.6, 80.6-85.4, 65.4-105.6, 90.1-90.7 deg | met |
| the bias core's positive loop (D3) | largest loop gain <= -3 dB | -5.0 to -4.2 dB | met |
| chopper on-resistance (R1) | CH_in <= 100 ohm, change <= 10; CH_vir <= 300; CH_fb path <= 1500 | 20.8-43.5 ohm, 1.8-5.0; 90.2-228.6; 947-1381 ohm | met |
| comparator duty error at +-95 % / +-93 % of the carrier (R2) | <= 2 % | 0.20-0.96 % / 0.13-0.85 % | met |
| input common-mode margin of A2 / the comparator (R15) | >= 0.05 V | 0.06-0.12 / 0.15-0.35 V | met |
| start: PVDD ramp with AVDD at 0 / AVDD dropout / RST_N at four CLK phases (R12) | output average <= 100 mV | 0.0003 mV / 75.0-106.9 mV / 35.6-35.9 mV | AVDD dropout missed at ss_cold, listed |
| start: peak PVDD current, the same three | <= 50 / 1500 / 1500 mA | 1.1-4.2 / 570-623 / 427-428 mA | met |
| CH_in's bootstrap at the first chop, ss_cold (D6) | >= 0.9 of the second chop's | 1.0001 | met |
| carrier's differential mean at 25 us, with mismatch (R10) | <= 1 mV | 7.9 to 22.7 mV | missed, listed |
| level-shifter edges missed, every corner and at ss_cold with PVDD 5.6 V | 0 | 0 | met |
| least time from a chop to an output edge, idle / 0.5 W (R4) | >= 5 ns | 92.7 to 110.4 ns / 17.4 to 32.6 ns | met |
| chop half-periods not 10.5 CLK periods, psrr and power runs | 0 | 0 | met |
| PWM loop measured in a whole-circuit transient at 0.5 W (D4; `make loopgain`, not CI) | >= 45 deg | 59.8 deg at tt, 56.7 at ff_cold (A1 schematic, 2026-12-22) | met, out of CI (listed) |

## Use

    make sim     # the whole circuit at tt: gain, efficiency and PSRR, with their figures (about an hour)
    make test    # pytest, then `signoff run` on each configuration under signoff/, the budget table, signoff/pending

Both first run `make setup`: it checks the tools and installs the Python modules the project imports (numpy,
pytest, matplotlib) with pip where they are missing. `make` builds what the benches need (the chop_clock RTL
compiled for d_cosim, the model under Verilator into build/model/, A1's layout by Magic into build/layout/).
`make curves` sweeps the model at tt (PSRR against frequency, THD+N against power and frequency) and draws its
plots, `make effcurve` runs the transistor efficiency curve at tt (four runs, about 25 minutes on 4 cores), `make
datasheet RUN=... ABOUT=...` writes docs/datasheet.md's tables from the last `signoff run`. `make blocks` runs the block benches (benches/blk/), `make psrr-div20` the DIV20 PSRR record,
`make loopgain` the PWM loop's gain in a whole-circuit transient (review D4), `make mc` PSRR at tt over 10 seeds,
`make runtime` the psrr deck's CPU and record floor under several step settings (docs/runtime.md),
`make budget` the error budget beside the last sign-off run's PSRR, `make tables` the sizing tables.

Jurlo needs the `signoff` command, the project's sign-off, besides ngspice 45 with d_cosim, Icarus Verilog,
Verilator, Yosys, OpenROAD-flow-scripts (under /opt/orfs), Magic, KLayout and netgen with the sky130A kit under $PDK_ROOT. The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending), which CI prints.

## Where things are

- cells/: one hand-written subcircuit a file, the reasons for the sizes beside the devices, citing the tables in
  sizing/ (gm/ID, ft, gm*ro and ID/W against Vgs at a few L for the six device types; inverter and level-shifter
  delays; made by sizing/tables.py from the decks beside it).
- benches/: the sign-off benches (plain ngspice decks): psrr, power, idle, skew, loops, startup, lsflip, and
  psrr_div20 (recorded, no limit); benches/inc/board.sp: the supplies from power-up, pin drivers and speaker that
  every whole-circuit bench includes; benches/blk/: the block benches.
- rtl/chop_clock.sv and its short Icarus test tests/rtl/tb_chop_clock.sv; benches/logic/ its self-checking bench
  around the model's carrier (Verilator) and its reset test (Icarus); flow/ its stock OpenROAD flow (one script).
- model/: the real-number model, one module a block (a1_core, a2, carrier, comparator, hbridge with bridge_leg,
  fb_chopper, chop_phase, noise) wired by jurlo_model.sv, with rtl/chop_clock.sv itself for the chop, and its bench
  tb_model.sv; tools/model_params.py takes its parameters from the block decks of benches/model/ at the run's
  corner, tools/model_run.py runs and measures it (bench `model`, signoff/inc/model.toml), tools/model_curves.py
  sweeps it.
- tools/measure.py: coherent single-bin DFT on the simulator's own time points, PSRR, THD+N, gain, efficiency, the
  least chop-to-edge time and missed level-shifter edges; tested on synthetic records (tests/make_cases.py writes them
  into tests/cases/).
- tools/runtime.py: reruns a sign-off psrr run folder under several step settings and counts the kit devices of
  each subcircuit (`make runtime`, docs/runtime.md).
- layout/a1_core.tcl: A1's core drawn by one Magic script; signoff/a1.toml its DRC, LVS, extraction and row.
- signoff/jurlo.toml (includes the locked signoff/jurlo.limits.toml and the project's rows in signoff/inc/),
  signoff/long/ (the D4 loop-gain rows, `make loopgain`), signoff/pending.
- tools/budget.py: the PSRR error budget (tested against the review's hand values, tests/test_budget.py); it writes
  signoff/inc/budget.toml's limits.
- docs/datasheet.md (its tables written by tools/datasheet.py from a sign-off run); docs/: review.md (the design review's findings and what shows each handled), failures.md (each design failure,
  its cause and fix), design.md (where the first cut departs from the plan), runtime.md (run times and CI time).
