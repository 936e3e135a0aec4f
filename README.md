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

**Issue 12 (power-up start, the fourth cut's cells, the synchronised release, the switch fix; run S9).** S9 is
`.ci/run` on a clean clone of commit b9f5656 (2026-12-23, 8 cores, every whole-circuit bench from power-up, the
psrr bench at reltol 3e-4). Its figures, read from its run folders (docs/design.md has the runs before it):
- PSRR at 20 kHz: tt 86.06 / 86.10, ss_cold **67.19 / 66.37**, ss_hot 93.57 / 82.88, ff_cold 86.66 / 84.81,
  ff_hot 85.74 / 85.42 dB (samples 1 / 2), on floors of 101.99 / 91.17, 81.43 / 77.68, 97.40 / 91.96,
  93.81 / 91.75, 101.57 / 98.70 dB. tt sample 1, both ss_cold samples and both ff_hot samples are 11-16 dB
  clear of their floors (measurements); tt sample 2, both ss_hot and both ff_cold samples are 3.8-9.1 dB from
  theirs, so they bound PSRR rather than measure it. ss_cold misses the locked 70 dB: the switch fix of a1_bsw caused it (run V3: 89.43 dB at ss_cold sample 1
  with the previous a1_core), so that fix is taken back (docs/failures.md). The commits after S9 have not
  been through a `.ci/run` that finished. S10 (docs/runtime.md), `.ci/run` on a clean clone of commit 937abc3,
  ended its psrr runs at tt, ss_cold, ss_hot and ff_cold: PSRR 89.73 / 93.45, 89.43 / 81.91, 97.46 / 79.91,
  86.12 / 91.76 dB (samples 1 / 2, all above the locked 70) on floors of 95.94 / 98.54, 90.55 / 85.97,
  85.99 / 84.77, 95.37 / 95.13 dB: all but ss_hot sample 1 within 10 dB of their floor, so they bound PSRR
  rather than measure it.
- Gain 12.124-12.205 dB, efficiency 83.4-87.9 % at the five corners; idle 9.91 mW at tt; bridge gate drive
  4.53-5.53 V (limit 5.6); the switches' 1.8 V devices 1.742-1.944 V at 0.5 W (limit 1.95).
- No whole-circuit run needed ngspice's transient fallback.
- S9 failed: psrr_20k at ss_cold, chop_regular_psrr and chop_regular_power (the power-up pulse on CHOPLV,
  fixed since in measure.py), and the pending row stress_lv_power under which nothing failed.
- Since S9: the probe goal's miss was the psrr deck's six-digit echo (fixed; runs F5 and M2 agree to 1e-6 ohm);
  the 5 ns step cap at reltol 3e-4 left floors of 81.2-92.4 dB (run F5) and is not kept; a third switch for
  stress_lv failed on its block bench (runs B1, B2). docs/failures.md has each.

The table below is the second cut's and issue 7's (runs S3 and S7), not yet redone from S9.

Every figure below comes from one run, named in the last column:

- **S3**: the second cut, 2026-12-22, A1 extracted in every whole-circuit bench, five corners (tt; ss_cold: ss,
  1.7 V, 4.5 V, -40 C, res and cap high; ss_hot: the same at 85 C; ff_cold: ff, 1.9 V, 5.5 V, -40 C, low; ff_hot:
  the same at 85 C), two fixed-seed mismatch samples a corner where a row has them. The psrr runs at tt, ss_cold,
  ss_hot and ff_cold come from `.ci/run` on a clean clone of commit 459c74d (stopped after them for time,
  docs/runtime.md); psrr at ff_hot, power, idle, the sequencing benches and every short bench from
  `signoff sim signoff/jurlo.toml BENCH` at commit 3450427 (the same circuits; `.option klu` in the whole-circuit
  decks). **A1**: `signoff run signoff/a1.toml` at commit a57ab5e: SIGNOFF PASS.
- **S2**: the first cut's `signoff run` (commit c49ca7e, four corners, A1 schematic), for the plots below.
- **M1**: `signoff sim signoff/jurlo.toml model --corner tt` at commit facea30, 2026-12-23: the model with its
  parameters from the block decks at tt, nominal (with mismatch drawn at seeds 1 and 2 by the bench) and at the
  samples 1 and 2. **L1**: `signoff sim signoff/jurlo.toml logic` and `... flow` at commit facea30.
  **E1**: `make effcurve` at commit 4ce02ae with benches/power.sp's input level as a parameter (four transistor
  runs at tt). **C1**: the curves of the model at tt (`make curves`, draw 1 of M1's nominal run).
  **S7**: `.ci/run` on a clean clone of commit 245be9f (2026-12-23), all five corners: every row's figure is in
  docs/datasheet.md (generated from it). Its transistor figures repeat S3's (PSRR 78.5-110.8 dB, all but ff_cold
  sample 2 within 10 dB of their floor, so bounds; gain, efficiency and idle to the digits shown above; the power
  run and both psrr runs at ff_cold reached their operating point only by ngspice's transient fallback); its
  model figures: THD+N -79.9 to
  -89.9 dB, PSRR at 217 Hz 87.2 (ff_cold, on its floor) to 113.9 dB, the model's gain at 1 kHz 12.107 to 12.120 dB.

Every PSRR figure but two (ss_cold and ss_hot sample 2, 11 and 13 dB above their floors) sits within 10 dB of its
record's floor (the 40 and 60 kHz bins, printed as floor_db): those bound the PSRR rather than measure it (review
D9; the floor is the solver's, and its fix does not fit CI yet: docs/design.md).

In S3 and S7, at ff_cold, the power run and the psrr runs reached their operating point only by ngspice's
transient fallback (review D10): those figures are of a circuit without a defined DC state. Since issue 12 every
whole-circuit bench starts from power-up (S9: no fallback).

The specification's rows (signoff/jurlo.limits.toml):

| row | limit | figure | worst where | run | status |
|---|---|---|---|---|---|
| PSRR at 20 kHz, 200 mVpp on PVDD | >= 70 dB | tt 79.8 / 79.8, ss_cold 75.3 / 94.6, ss_hot 85.4 / 101.2, ff_cold 82.9 / 88.9, ff_hot 83.0 / 86.8 dB (samples 1 / 2); floors 85.6 / 74.9, 75.4 / 83.3, 80.1 / 88.0, 91.0 / 92.9, 86.3 / 90.1 dB | 75.3 dB, ss_cold sample 1 | S3 | met (bounds: see above) |
| PSRR at 20 kHz, stretch | >= 79 dB | as above | ss_cold sample 1 (75.3) | S3 | missed (stretch), on its floor |
| gain at 20 kHz | 12.0 +- 0.5 dB | tt 12.168, ss_cold 12.185, ss_hot 12.207, ff_cold 12.125, ff_hot 12.145 dB | 12.207 dB, ss_hot | S3 | met |
| efficiency at 0.5 W, both supplies | >= 75 % | tt 86.9, ss_cold 87.6, ss_hot 84.6, ff_cold 88.8, ff_hot 86.2 % (pout 0.499 to 0.508 W) | 84.6 %, ss_hot | S3 | met |
| skew, feedback against virtual-ground chopper | <= 2 ns | 0.234 to 0.366 ns (with mismatch 0.213 to 0.381) | ss_cold (ss_hot) | S3 | met |
| idle power, both supplies | <= 26 mW | 8.82 mW | tt | S3 | met |
| phase margin, A1's common-mode loop (both SC phases, load on the return side) | >= 45 deg | 86.2 to 90.0 deg | ff_cold | S3 | met |
| phase margin, A2 in place | >= 45 deg | 89.5 to 102.3 deg | ff_hot | S3 | met |
| phase margin, PWM loop (stand-in) | >= 45 deg | 63.1 to 70.7 deg (unity gain 349.7 to 418.7 kHz) | ff_hot | S3 | met |
| bias start-up after 1 us and 1 ms ramps | <= 5 % | 0.045 to 0.111 % | tt | S3 | met |
| THD+N at 1 kHz and 0.5 W, 20 kHz band (model, with its noise estimate) | <= -70 dB | -79.90 dB at ss_hot (-84.75 at tt; worst of two mismatch draws a corner) | ss_hot | S7 | met |
| the model's closed-loop gain at 1 kHz and 0.5 W (project row gain_1k_model) | 12.0 +- 0.5 dB | 12.107 to 12.120 dB | ss_hot | S7 | met |
| PSRR at 217 Hz, stretch (model) | >= 100 dB | 93.10 dB at tt (floor 156.8 dB); 87.20 dB at ff_cold sits on its record's floor (87.21 dB), so it bounds: the model's idle records at ff_cold are not periodic (docs/failures.md) | tt, ff_cold | S7 | missed (stretch) |
| model against transistors, PSRR at 20 kHz, tt, mean of seeds 1 and 2 | within 3 dB | model 94.46 dB (95.85 / 93.06) against the transistors' 80.18 dB (81.86 / 78.51, on their floor: they bound rather than measure), gap 14.27 dB | tt | S7 | unmet, listed |
| logic: self-checking bench around the model's carrier / Icarus reset test | 0 failures / 0 unknown outputs | 0 of 14544 checks / 0 | | L1 | met |
| stock OpenROAD flow of chop_clock (sky130hd, slow and fast, 5 % derate) | 0 violations, slack >= 0 | 0; setup +4.315 ns, hold +0.104 ns | | L1 | met |

![A1's core as drawn](docs/plots/a1_layout.png)

Efficiency against output power at tt (run E1, transistors) and the model's PSRR against frequency and THD+N
against output power and frequency at tt (run C1):
![Efficiency against output power](docs/plots/efficiency_tt.png)
![PSRR against frequency, model](docs/plots/psrr_freq.png)
![THD+N against output power, model](docs/plots/thdn_power.png)
![THD+N against frequency, model](docs/plots/thdn_freq.png)

Plots of the first cut (run S2; `make plots` redraws them from the last `signoff run`):
![PSRR per corner and seed](docs/plots/psrr_corners.png)
![0.5 W at tt](docs/plots/power_tt.png)

The project's rows for the design reviews' findings (docs/review.md has every case; signoff/inc/ has the rows):

| row | limit | figure | run | status |
|---|---|---|---|---|
| A1 alone, gain at 20 kHz, extracted (signoff/a1.toml) | 11.3 to 12.1 dB | 11.44 to 11.79 dB | A1 | met |
| error budget: CH_fb path / CH_in mismatch after chopping, A1's chopped CMRR | <= 3.51 / 1.97 ohm, >= 83.98 dB | 0.78-1.13 / 0.035-0.123 ohm, 102.0-112.8 dB | S3 | met |
| the psrr record's floor (D9) | >= 89 dB | 74.9 to 92.9 dB | S3 | missed, listed |
| skew asymmetry of the two chop directions (R7) | <= 0.3 ns | 0.122 to 0.334 ns (with mismatch 0.045 to 0.287) | S3 | missed at ss_hot and ff_hot, listed |
| device stress: CH_fb gate drive (D1) | <= 5.5 V | 4.12-4.96 V at 0.5 W, 4.16 V idle at tt | S3 | met |
| device stress: g5v0d10v5 gate drive, all of fb_chopper and the bridge | <= 5.6 V | 4.73-5.24 V; 5.694 at ff_cold and 5.746 at ff_hot (the bridge's own devices); 5.05 V idle at tt | S3 | missed at ff_cold and ff_hot, listed |
| device stress: 1.8 V devices of the bootstrapped switches | <= 1.95 V | 2.16-2.24 V at 0.5 W, 2.08 V idle at tt | S3 | missed, listed |
| stability of A2's CM loop, the carrier's DM and CM loops, the VCM follower (D3) | >= 45 deg | 83.6-95.6, 80.6-85.4, 65.4-105.7, 90.1-90.7 deg | S3 | met |
| the bias core's positive loop (D3) | largest loop gain <= -3 dB | -5.0 to -4.2 dB | S3 | met |
| chopper on-resistance at the corners (R1) | CH_in <= 100 ohm, change <= 10; CH_vir <= 300; CH_fb path <= 1500 | 20.8-43.5 ohm, 1.8-5.0; 90.2-228.6; 947-1381 ohm | S3 | met |
| comparator duty error at +-95 % / +-93 % of the carrier (R2) | <= 2 % | 0.39-2.44 % / 0.38-1.34 % | S3 | missed at ss_cold +-95 %, listed |
| input common-mode margin of A2 / the comparator at ss_cold (R15) | >= 0.05 V | 0.06 / 0.15 V | S3 | met |
| start: PVDD ramp with AVDD at 0 / AVDD dropout / RST_N at four CLK phases (R12) | output average <= 100 mV; peak PVDD current <= 50 / 1500 / 1500 mA | 0 mV, 4.9-19.6 mA / 38.5-179.8 mV, 659-694 mA / 121.9-1100.8 mV, 655-697 mA (ss_cold) | S3 | PVDD ramp met; dropout and RST_N phases missed at ss_cold, listed |
| CH_in's bootstrap at the first chop, ss_cold (D6) | >= 0.9 of the second chop's | 0.837 | S3 | missed, listed |
| carrier's differential mean at 25 us, with mismatch (R10) | <= 1 mV | 3.2 to 26.8 mV | S3 | missed, listed |
| level-shifter edges missed, every corner and at ss_cold with PVDD 5.6 V | 0 | 0 | S3 | met |
| least time from a chop to an output edge, idle / 0.5 W (R4) | >= 5 ns | 92.8 to 109.9 ns / 21.3 to 33.3 ns | S3 | met |
| PWM loop measured in a whole-circuit transient at 0.5 W (D4; `make loopgain`, not CI) | >= 45 deg | 59.8 deg at tt, 56.7 at ff_cold (A1 schematic, 2026-12-22) | H (docs/review.md) | met, out of CI |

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
