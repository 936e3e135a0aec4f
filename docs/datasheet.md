# Jurlo: datasheet

Jurlo is a filterless class-D speaker amplifier IP on SKY130. It drives a bridge-tied speaker (8 ohm in series with
44 uH, no output filter) from PVDD, at a closed-loop gain of four (R_FB/R_IN, 12.04 dB nominal), through a
second-order loop with AD-mode PWM at 2.1 MHz. Its main figure is power-supply rejection at 20 kHz, reached by
chopping the input resistors, the feedback resistors and the first integrator at f_sw/21 (100 kHz), on alternate
carrier peaks, after "A Chopper Class-D Amplifier for PSRR Improvement Over the Entire Audio Band" (IEEE JSSC,
2022), sections II to IV.

Every analog block is hand-sized transistors (cells/); A1's core is drawn (layout/a1_core.tcl) and simulated from
its extracted layout in every whole-circuit bench; the chopping clock is synthesisable SystemVerilog
(rtl/chop_clock.sv), run inside the transistor simulation; a real-number model (model/) carries the records too
long for transistors. Each figure below names its source: the model, a block schematic, the whole circuit with A1
extracted, or A1 alone extracted.

## Pins

`jurlo INP INN CLK RST_N DIV20 OUTP OUTN AVDD AGND PVDD PGND`

| pin | direction | domain | function and level |
|---|---|---|---|
| INP, INN | analog in | AVDD | differential input, common mode 0.9 V +- 0.2 V, from a source of 100 ohm a side |
| CLK | in | AVDD | the bench clock, 2.1 MHz at AVDD swing; carrier, PWM and chop timing follow it. Duty 50 +- 0.1 % for now: the carrier turns a duty error into a differential mean of ~19 mV per 0.1 % (review D13, open; the plan's 45 to 55 % needs the carrier's servo, architecture.md) |
| RST_N | in | AVDD logic | reset, active low, asynchronous: holds the chopping clock, EN and the carrier at their start values. Its release passes two CLK flops (chop_clock); the carrier starts on the next rising CLK edge, EN 3 CLK periods later and the first chop 1 period after EN |
| DIV20 | in | AVDD logic | 1 divides CLK by 20 (chop at 105 kHz, a test setting); 0 by 21 (100 kHz). Pulled down inside: floating reads 0 |
| OUTP, OUTN | out | PVDD | the bridge's two legs, each switching between PGND and PVDD (AD mode: OUTP from PWM, OUTN from PWMB); the load sits between them |
| AVDD, AGND | supply | | 1.7 to 1.9 V: analog blocks, logic, low-voltage choppers (1.8 V devices) |
| PVDD, PGND | supply | | 4.5 to 5.5 V: bridge, feedback chopper, level shifters (g5v0d10v5 devices) |

## Operating range

| quantity | range | note |
|---|---|---|
| AVDD | 1.7 to 1.9 V | |
| PVDD | 4.5 to 5.5 V | the stress rows allow 0.1 V of ripple above it. The MIM capacitors on PVDD-referred nets (the feedback chopper's sense capacitors and the bridge's dead-time capacitors) see PVDD or more, the sense capacitors about PVDD + 0.2 V, past the kit's 5.0 V MIM range at nominal and high PVDD. No row checks them. |
| temperature | -40 to 85 C | |
| load | 8 ohm in series with 44 uH, OUTP to OUTN | abs(Z) at 20 kHz is 9.73 ohm |
| input | differential, common mode 0.9 V +- 0.2 V, 100 ohm a side | the PSRR benches short both inputs through the 100 ohm to 0.9 V |
| output power | 0.5 W into the 8 ohm at 20 kHz | the efficiency row's point |
| supplies in the benches | PVDD and PGND each through 50 mohm, AGND ideal | the reference paper's routing resistance, section III-B |

The sign-off's five corners are listed with the figures below.

## Block diagram, in short

- **Input and first integrator (a1_core, drawn):** CH_in (bootstrapped switches) chops the input ahead of R_IN
  (25 kohm a side); CH_vir chops at A1's virtual ground; A1 is a chopped folded cascode with an NMOS pair and
  switched-capacitor CMFB, integrating on C1 (20 pF a side, reset while EN = 0).
- **Second integrator (a2):** two-stage Miller OTA, R2 100 kohm, C2 24 pF with a zero resistor.
- **Carrier and comparator:** a triangle made from CLK through res_high_po into MIM (fully differential, with a
  leak resistor), compared with A2's output through passive sums by one lvt pair: PWM and PWMB.
- **H-bridge:** UVLO, level shifters, break-before-make dead time, taper-4 drivers, a 10 mm pfet and a 6 mm nfet a
  leg.
- **Feedback chopper (fb_chopper):** CH_fb, g5v0d10v5 transmission gates between the bridge outputs and R_FB
  (100 kohm a side), driven through a t_pwm delay, level shifters and PVDD drivers; a replica lane makes CHOPLV for
  a1_core so that both chop at once.
- **Chopping clock (chop_clock, RTL):** CLK/21 (/20 with DIV20), edges on alternate carrier peaks, and EN after
  reset. **Bias:** constant-gm cell with start-up, 10 uA branches, VCM = AVDD/2 buffered.

README.md has the drawn diagram and the file of each block.

## Curves

**Efficiency against output power, tt** (transistors, A1 extracted; nominal, no mismatch sample). Run **E1**: `make
effcurve` at commit 4ce02ae with benches/power.sp's input level as a parameter, 2026-12-23: four whole-circuit
power runs at 20 kHz.

| output power | efficiency, both supplies |
|---|---|
| 31.8 mW | 68.6 % |
| 125.6 mW | 82.0 % |
| 283.9 mW | 85.5 % |
| 503.7 mW | 86.9 % |

Gain at 20 kHz over the four levels: 12.166 to 12.169 dB.

![Efficiency against output power at tt](plots/efficiency_tt.png)

**PSRR against frequency, THD+N against output power and against frequency, tt** (the model, with tt's block
parameters; the THD+N curves include the model's noise estimate). Run **C1**: tools/model_curves.py on the tt
parameters of mismatch draw 1 of run M1 (`signoff sim signoff/jurlo.toml model --corner tt` at commit facea30),
2026-12-23; `make curves` redraws them from the last `signoff run`. PSRR 95.2-96.6 dB from 20 Hz to 20 kHz (noise
off); THD+N at 1 kHz -84.6 dB at 0.5 W, -65.8 dB at 5.5 mW;
THD+N at 0.5 W from -91.5 dB at 100 Hz to -70.5 dB at 6.67 kHz.

![PSRR against ripple frequency, the model at tt](plots/psrr_freq.png)
![THD+N at 1 kHz against output power, the model at tt](plots/thdn_power.png)
![THD+N at 0.5 W against frequency, the model at tt](plots/thdn_freq.png)

**A1's core as drawn** (layout/a1_core.tcl; `make layout`): resistor arrays, input pair, CMFB and C1 in common
centroid, chopper switch pairs side by side.

![A1's core as drawn](plots/a1_layout.png)

## What is estimated

- **Noise.** ngspice's transient devices are silent, so no transistor figure here contains device noise. The
  model's noise is an estimate: the input-referred density of CH_in, R_IN, R_FB, CH_vir and A1 from a .noise run
  of the input network and A1 at the run's corner (benches/model/a1_noise.sp), injected as seeded white noise on
  the model's differential input. THD+N (thdn_1k and the THD+N curves) includes it; A2, the carrier and the
  comparator add none of their own.
- **The model's figures** (thdn_1k, psrr_217, psrr_20k_model_tt) come from block simulations at the corner that
  set the model's parameters; the goal psrr_20k_model_gap_db compares the model with the transistors at tt.

- **Operating points.** Every whole-circuit bench starts from power-up (benches/inc/board.sp); in run S11 each
  reached its operating point by dynamic gmin stepping or directly, none by ngspice's transient fallback.
- **PSRR figures that bound rather than measure.** A transistor PSRR figure within 10 dB of its record's floor
  (row psrr_floor, the 40 and 60 kHz bins) bounds the PSRR rather than measuring it. In S11 the two ff_hot
  figures measure (the 20 kHz bin 20.5 and 11.7 dB above the floor bins); ss_hot sample 1's 20 kHz bin lies 11.5
  dB under its floor, unresolved, and the other seven lie within 10 dB of theirs: eight bounds.

- **Model PSRR figures on their floor.** In run S7 the model's idle records at ff_cold are not periodic: its PSRR at 217 Hz
  there (87.20 dB, floor 87.21 dB), at 20 kHz (48.8 dB, floor 46.4 dB) and with DIV20 (69.3 dB, floor 67.6 dB)
  bound rather than measure. So do its 20 kHz figures at ff_hot and ss_cold (docs/failures.md). The rows'
  tables below give the worst figure, not its floor.

What is unmet is listed at the end of the figures, from signoff/pending.

<!-- rows: generated by tools/datasheet.py; do not edit -->

## Figures

Run **S11**: `.ci/run` on a clean clone of commit cf92d6b with shared/ beside it and an empty HOME, 8 cores, 2026-12-24 00:46-02:07 UTC (exit 0; SIGNOFF PASS for a1, SIGNOFF OPEN for jurlo with every failure on signoff/pending).

Generated by `tools/datasheet.py` from signoff/pending and these configurations:

- signoff/jurlo.toml: values from /tmp/ci/main/build/signoff/jurlo/spec/values.csv
- signoff/a1.toml: values from /tmp/ci/main/build/signoff/a1/spec/values.csv

Worst, where: the figure nearest its limit or past it, at signoff's point (the corner, then `sample N` for a fixed-seed mismatch sample, then any `at` value). Range: every corner and sample run. A row with no figure in the run reads "not run"; one with points missing never reads "met". Stretch rows gate nothing. The corners (signoff/jurlo.toml):

| corner | process | AVDD | PVDD | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 5 V | 27 C | typical |
| ss_cold | ss | 1.7 V | 4.5 V | -40 C | res high, cap high |
| ss_hot | ss | 1.7 V | 4.5 V | 85 C | res high, cap high |
| ff_cold | ff | 1.9 V | 5.5 V | -40 C | res low, cap low |
| ff_hot | ff | 1.9 V | 5.5 V | 85 C | res low, cap low |

### The specification's rows

Locked (signoff/jurlo.limits.toml): the binding rows, the stretch rows and the goal.

| row | what it is | limit | worst, where | range | source | status | run |
|---|---|---|---|---|---|---|---|
| psrr_20k | PSRR at 20 kHz, 200 mVpp on PVDD, inputs shorted through their source | >= 70 dB | 79.91 dB at ss_hot sample 2 | 79.91 to 97.455 dB (10 points) | transistors, A1 extracted | met | S11 |
| gain_20k | closed-loop gain at 20 kHz, differential bridge output | 11.5 to 12.5 dB | 12.206 dB at ss_hot | 12.124 to 12.206 dB (5 points) | transistors, A1 extracted | met | S11 |
| skew | feedback chopper against virtual-ground chopper, both chop edges | <= 2 ns | 0.408 ns at ff_hot | 0.188 to 0.408 ns (5 points) | transistors, block schematic | met | S11 |
| efficiency | efficiency at 0.5 W into 8 ohm at 20 kHz, both supplies | >= 75 % | 83.403 % at ss_hot | 83.403 to 87.889 % (5 points) | transistors, A1 extracted | met | S11 |
| thdn_1k | THD+N at 1 kHz and 0.5 W, 20 kHz bandwidth | <= -70 dB | -79.948 dB at ss_hot | -89.844 to -79.948 dB (5 points) | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | met | S11 |
| idle | idle power, both supplies, inputs shorted | <= 26 mW | 9.9016 mW at tt | 9.9016 to 9.9016 mW (1 point) | transistors, A1 extracted | met | S11 |
| pm_a1_cmfb | phase margin, A1's common-mode loop | >= 45 deg | 86.192 deg at ff_cold | 86.192 to 89.962 deg (5 points) | transistors, block schematic | met | S11 |
| pm_a2 | phase margin, A2 as the second integrator | >= 45 deg | 89.491 deg at ff_hot | 89.491 to 102.34 deg (5 points) | transistors, block schematic | met | S11 |
| pm_modulator | phase margin, PWM loop | >= 45 deg | 62.413 deg at ff_hot | 62.413 to 71.605 deg (5 points) | transistors, block schematic | met | S11 |
| startup | bias cells after 1 us and 1 ms supply ramps, against a forced start | <= 5 % | 0.11108 % at tt | 0.045215 to 0.11108 % (5 points) | transistors, block schematic | met | S11 |
| logic_failures | failures of the logic's self-checking bench around the model | <= 0 | 0 at tt | 0 to 0 (1 point) | RTL (Verilator and Icarus) | met | S11 |
| logic_unknown | outputs X or Z after reset (Icarus) | <= 0 | 0 at tt | 0 to 0 (1 point) | RTL (Verilator and Icarus) | met | S11 |
| flow_violations | routing violations, stock OpenROAD flow | <= 0 | 0 at tt | 0 to 0 (1 point) | stock OpenROAD flow | met | S11 |
| flow_setup | worst setup slack, slow and fast corners, 5 % derate | >= 0 ns | 0.6736 ns at tt | 0.6736 to 0.6736 ns (1 point) | stock OpenROAD flow | met | S11 |
| flow_hold | worst hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.1106 ns at tt | 0.1106 to 0.1106 ns (1 point) | stock OpenROAD flow | met | S11 |
| psrr_20k_stretch | PSRR at 20 kHz, stretch | >= 79 dB, stretch | 79.91 dB at ss_hot sample 2 | 79.91 to 97.455 dB (10 points) | transistors, A1 extracted | met (stretch: gates nothing) | S11 |
| psrr_217 | PSRR at 217 Hz, stretch | >= 100 dB, stretch | 94.124 dB at ff_cold | 94.124 to 102.32 dB (5 points) | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | missed at tt, ss_hot, ff_cold (stretch: gates nothing) | S11 |
| psrr_20k_tt | PSRR at 20 kHz, mean of the two samples at tt | none (recorded) | 91.59 dB at tt (mean of 2 samples) | 91.59 to 91.59 dB (1 point) | transistors, A1 extracted | recorded | S11 |
| psrr_20k_model_tt | the model's PSRR at 20 kHz, mean of the two samples at tt | none (recorded) | 98.175 dB at tt (mean of 2 samples) | 98.175 to 98.175 dB (1 point) | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | recorded | S11 |
| psrr_20k_model_gap_db | model against transistors: PSRR at 20 kHz at tt | <= 3 dB | 6.5855 dB at tt | - | psrr_20k_model_tt: model (parameters from block simulations at the corner; THD+N includes the model's noise estimate); psrr_20k_tt: transistors, A1 extracted | unmet (missed); pending: 6.59 dB against 3 in S11, the model's 98.175 dB at tt against the transistors' 91.59 dB, a mean of two bounds | S11 |

### The project's rows

The design reviews' findings and the error budget (signoff/jurlo.toml, signoff/inc/), and A1 alone (signoff/a1.toml).

| row | what it is | limit | worst, where | range | source | status | run |
|---|---|---|---|---|---|---|---|
| mod_fu_standin | unity-gain frequency of the PWM loop's linear stand-in, beside mod_fu_tran | <= 668 kHz | 425.08 kHz at ff_cold | 368.04 to 425.08 kHz (5 points) | transistors, block schematic | met | S11 |
| pm_a1_cmfb_p1 | review D2: A1's CM loop with the SC CMFB in phase P1, sink gates on the return side | >= 45 deg | 89.589 deg at ss_cold | 89.589 to 94.278 deg (5 points) | transistors, block schematic | met | S11 |
| pm_a1_cmfb_p2 | review D2: A1's CM loop with the SC CMFB in phase P2, sink gates on the return side | >= 45 deg | 86.192 deg at ff_cold | 86.192 to 89.962 deg (5 points) | transistors, block schematic | met | S11 |
| pm_a2_cm | review D3: A2's common-mode loop in place | >= 45 deg | 83.64 deg at ff_hot | 83.64 to 95.623 deg (5 points) | transistors, block schematic | met | S11 |
| pm_carrier_dm | review D3: the carrier OTA's differential loop with its R_t, C_s, C_t, R_leak network, broken at the OTA's ... | >= 45 deg | 80.644 deg at ss_cold | 80.644 to 85.387 deg (5 points) | transistors, block schematic | met | S11 |
| pm_carrier_cm | review D3: the carrier OTA's common-mode loop, broken between its sense node and its CMFB pair's gate | >= 45 deg | 65.42 deg at ff_cold | 65.42 to 105.65 deg (5 points) | transistors, block schematic | met | S11 |
| pm_vcm_buf | review D3: the bias cell's VCM follower into its estimated in-circuit load | >= 45 deg | 90.141 deg at ff_hot | 90.141 to 90.715 deg (5 points) | transistors, block schematic | met | S11 |
| bias_loop | review D3: the constant-gm core's positive-feedback loop, its largest \|T\| over 10 Hz-1 GHz | <= -3 dB | -4.1894 dB at ff_hot | -5 to -4.1894 dB (5 points) | transistors, block schematic | met | S11 |
| ron_chin | review R1: CH_in's on-resistance over 0.45-1.35 V, chopped every 5 us as in the circuit | <= 100 ohm | 43.487 ohm at ss_hot | 20.834 to 43.487 ohm (5 points) | transistors, block schematic | met | S11 |
| ron_chin_delta | review R5: CH_in's on-resistance change over 0.45-1.35 V | <= 10 ohm | 4.9585 ohm at ss_hot | 1.7828 to 4.9585 ohm (5 points) | transistors, block schematic | met | S11 |
| ron_chvir | review R1: CH_vir's on-resistance over 0.9-1.5 V | <= 300 ohm | 228.59 ohm at ss_hot | 90.199 to 228.59 ohm (5 points) | transistors, block schematic | met | S11 |
| ron_chfb_rails | review R1: the CH_fb path at the rails, where a PWM output dwells | <= 1500 ohm | 1380.5 ohm at ss_hot | 947.34 to 1380.5 ohm (5 points) | transistors, block schematic | met | S11 |
| ron_chfb_mismatch | review R6: the FBP and FBN paths' difference averaged over the two output states, systematic part | <= 3 ohm | 5.4808e-07 ohm at ff_hot | 2.1169e-07 to 5.4808e-07 ohm (5 points) | transistors, block schematic | met | S11 |
| cmp_duty_err | review R2: PWM duty against the ideal 0.5 + 0.5 vin/Vpk at -95..+95 % of the carrier, the real carrier and ... | <= 2 % | 0.95519 % at ss_cold | 0.19928 to 0.95519 % (3 points) | transistors, block schematic | met | S11 |
| cmp_duty_err_93 | review R2: as cmp_duty_err, within +-93 % of the carrier, the modulation the plan sizes the comparator for | <= 2 % | 0.84718 % at ss_cold | 0.13381 to 0.84718 % (3 points) | transistors, block schematic | met | S11 |
| a2_icm_margin | review R15: how far A2's input CM sits above the lowest CM at which its pair's tail keeps 90 % of the current ... | >= 0.05 V | 0.06 V at ss_cold | 0.06 to 0.12 V (2 points) | transistors, block schematic | met | S11 |
| cmp_icm_margin | review R15: how far the comparator's input CM sits above the lowest CM at which it still decides within the ... | >= 0.05 V | 0.15 V at ss_cold | 0.15 to 0.35 V (2 points) | transistors, block schematic | met | S11 |
| stress_g5_vgs_power | largest forward gate drive of CH_fb's switches and the bridge's power devices at 0.5 W: the kit's 5.5 V V_GS ... | <= 5.6 V | 5.5275 V at ff_cold | 4.5276 to 5.5275 V (5 points) | transistors, A1 extracted | met | S11 |
| stress_g5_vgs_idle | as stress_g5_vgs_power, at idle | <= 5.6 V | 5.0273 V at tt | 5.0273 to 5.0273 V (1 point) | transistors, A1 extracted | met | S11 |
| stress_chfb_vgs_power | review D1: CH_fb's on gates against their switch terminals at 0.5 W, with the bridge's dead-time excursions | <= 5.5 V | 4.9561 V at ff_hot | 4.1193 to 4.9561 V (5 points) | transistors, A1 extracted | met | S11 |
| stress_chfb_vgs_idle | review D1: as stress_chfb_vgs_power, at idle | <= 5.5 V | 4.1616 V at tt | 4.1616 to 4.1616 V (1 point) | transistors, A1 extracted | met | S11 |
| stress_g5_vgoff_power | largest reverse gate voltage of CH_fb and the bridge at 0.5 W, e.g. an off high side's gate at PVDD with its ... | <= 10.5 V | 7.0331 V at ff_cold | 6.1014 to 7.0331 V (5 points) | transistors, A1 extracted | met | S11 |
| stress_g5_vgoff_idle | as stress_g5_vgoff_power, at idle | <= 10.5 V | 5.4018 V at tt | 5.4018 to 5.4018 V (1 point) | transistors, A1 extracted | met | S11 |
| stress_g5_vds_power | largest drain-source voltage of CH_fb and the bridge at 0.5 W: the family's 10.5 V drain rating | <= 10.5 V | 7.0586 V at ff_cold | 6.1407 to 7.0586 V (5 points) | transistors, A1 extracted | met | S11 |
| stress_g5_vds_idle | as stress_g5_vds_power, at idle | <= 10.5 V | 5.5153 V at tt | 5.5153 to 5.5153 V (1 point) | transistors, A1 extracted | met | S11 |
| stress_g5_rail_power | PVDD - PGND inside the pins at 0.5 W, which bounds every other g5v0d10v5 device: 5.5 V plus the specified ... | <= 5.6 V | 5.538 V at ff_cold | 4.5375 to 5.538 V (5 points) | transistors, A1 extracted | met | S11 |
| stress_lv_power | largest voltage between two terminals of any device of the eight bootstrapped switches at 0.5 W, the switch's ... | <= 1.95 V | 2.2155 V at ss_cold | 2.1691 to 2.2155 V (5 points) | transistors, A1 extracted | unmet (missed at tt, ss_cold, ss_hot and 2 more); pending: 2.169-2.215 V at the five corners in S11, worst at ss_cold across 1.8 V devices inside the bootstrapped switches, limit 1.95 V | S11 |
| stress_lv_idle | as stress_lv_power, at idle | <= 1.95 V | 2.0705 V at tt | 2.0705 to 2.0705 V (1 point) | transistors, A1 extracted | unmet (missed at tt); pending: 2.0705 V at tt in S11, the same switch nodes as stress_lv_power | S11 |
| skew_samples | review D5: feedback-chopper against virtual-ground-chopper commutation with CHOPLV loaded as in a1_core, two ... | <= 2 ns | 0.422 ns at ss_cold sample 1 | 0.176 to 0.422 ns (10 points) | transistors, block schematic | met | S11 |
| skew_asym_samples | review R7, D5: \| \|dt_rise\| - \|dt_fall\| \| with CHOPLV loaded as in a1_core, two fixed-seed mismatch samples a ... | <= 0.3 ns | 0.223 ns at ss_hot sample 1 | 0.035 to 0.223 ns (10 points) | transistors, block schematic | met | S11 |
| seq_pvdd_out_avg | PVDD ramped with AVDD at 0: largest \|average of OUTP - OUTN\| over two carrier periods | <= 100 mV | 0.0003 mV at tt | 0 to 0.0003 mV (5 points) | transistors, A1 extracted | met | S11 |
| seq_pvdd_ipvdd_pk | PVDD ramped with AVDD at 0: peak PVDD current | <= 50 mA | 4.1994 mA at ff_cold | 1.1271 to 4.1994 mA (5 points) | transistors, A1 extracted | met | S11 |
| seq_avdd_out_avg | AVDD out for 3 us and back with PVDD up: largest \|average of OUTP - OUTN\| over two carrier periods from the ... | <= 100 mV | 106.92 mV at ss_cold | 74.958 to 106.92 mV (3 points) | transistors, A1 extracted | unmet (missed at ss_cold); pending: 106.92 mV in S11, 330.2 mV in S9 and 107.0 mV in SQ5 over a two-carrier-period window when AVDD returns after a 3 us dropout with ... | S11 |
| seq_avdd_ipvdd_pk | AVDD out and back with PVDD up: peak PVDD current, switching included | <= 1500 mA | 623.39 mA at ff_hot | 570.26 to 623.39 mA (3 points) | transistors, A1 extracted | met | S11 |
| seq_rst_out_avg | start from RST_N released at four CLK phases: largest \|average of OUTP - OUTN\| over two carrier periods | <= 100 mV | 35.859 mV at ss_cold rstph=0.3 | 35.597 to 35.859 mV (4 points) | transistors, A1 extracted | met | S11 |
| seq_rst_ipvdd_pk | start from RST_N released at four CLK phases: peak PVDD current, switching included | <= 1500 mA | 427.73 mA at ss_cold rstph=0.3 | 427.24 to 427.73 mA (4 points) | transistors, A1 extracted | met | S11 |
| chin_boot_first | review D6: CH_in's crossed switches' gate-to-input voltage 30 ns into the first chop after EN, over the same ... | >= 0.9 | 1.0001 at ss_cold rstph=0.8 | 1.0001 to 1.0001 (4 points) | transistors, A1 extracted | met | S11 |
| dr_chfb | error budget term ch_fb at its 90 dB allocation: the CH_fb path's on-resistance mismatch after chopping ... | <= 3.51 ohm | 2.4375 ohm at ss_hot sample 2 | 0.69265 to 2.4375 ohm (10 points) | transistors, block schematic | met | S11 |
| dr_chin | error budget term ch_in at its 90 dB allocation: CH_in's on-resistance mismatch after chopping, at the input ... | <= 1.97 ohm | 0.12319 ohm at ss_hot sample 2 | 0.03505 to 0.12319 ohm (10 points) | transistors, block schematic | met | S11 |
| a1_cmrr | error budget term a1_cmrr at its 90 dB allocation: A1's chopped common-mode rejection at 20 kHz | >= 83.98 dB | 102.01 dB at ff_cold sample 2 | 102.01 to 112.84 dB (10 points) | transistors, block schematic | met | S11 |
| psrr_floor | review D9: the psrr record's floor against the ripple, 10 dB past the 79 dB stretch so that psrr_db measures ... | >= 89 dB | 84.766 dB at ss_hot sample 2 | 84.766 to 106.95 dB (10 points) | transistors, A1 extracted | unmet (missed at ss_cold sample 2, ss_hot sample 1, ss_hot sample 2); pending: unmet or not yet shown at every corner: the psrr record's 40 and 60 kHz bins against the ripple | S11 |
| psrr_20k_div20_model | PSRR at 20 kHz with DIV20 = 1, 200 us window, from the model | none (recorded) | - | 64.885 to 68.286 dB (5 points) | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | recorded | S11 |
| probe_psrr | fb_chopper's XRSP1 body resistance as drawn in the psrr runs at tt, seeds 1 and 2 | none (recorded) | 2942.7 ohm at tt (mean of 2 samples) | 2942.7 to 2942.7 ohm (1 point) | transistors, A1 extracted | recorded | S11 |
| probe_model | the same device as drawn in the model's mismatch deck at seeds 1 and 2 | none (recorded) | 2942.7 ohm at tt (mean of 2 samples) | 2942.7 to 2942.7 ohm (1 point) | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | recorded | S11 |
| gain_1k_model | the model's closed-loop gain at 1 kHz and 0.5 W, held to the specification's 12.0 +- 0.5 dB | 11.5 to 12.5 dB | 12.122 dB at ss_hot | 12.109 to 12.122 dB (5 points) | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | met | S11 |
| skew_asym | review R7: \|dt_rise\| - \|dt_fall\| of the two chop directions, at commutation | <= 0.3 ns | 0.154 ns at ff_hot | 0.036 to 0.154 ns (5 points) | transistors, block schematic | met | S11 |
| chop_edge_psrr | review R4: least time between a chop and an output edge, idle | >= 5 ns | 92.69 ns at ff_cold sample 1 | 92.69 to 110.36 ns (10 points) | transistors, A1 extracted | met | S11 |
| chop_edge_power | review R4: least time between a chop and an output edge, at 0.5 W | >= 5 ns | 17.372 ns at ss_hot | 17.372 to 32.639 ns (5 points) | transistors, A1 extracted | met | S11 |
| chop_regular_psrr | chop half-periods that are not 10.5 CLK periods from RST_N's release to the psrr run's end: the logic in ... | <= 0 | 0 at tt sample 1 | 0 to 0 (10 points) | transistors, A1 extracted | met | S11 |
| chop_regular_power | chop half-periods that are not 10.5 CLK periods from RST_N's release to the power run's end | <= 0 | 0 at tt | 0 to 0 (5 points) | transistors, A1 extracted | met | S11 |
| carrier_mean | review R10 and the second review's case 1: the carrier's differential mean over the carrier period ending at ... | <= 1 mV | 22.65 mV at ff_hot sample 1 | 7.8997 to 22.65 mV (10 points) | transistors, A1 extracted | unmet (missed at tt sample 1, tt sample 2, ss_cold sample 1 and 7 more); pending: the carrier's differential mean at 25 us is 7.90-22.65 mV with the kit's mismatch over the five corners in S11 | S11 |
| ls_flip_lowavdd_highpvdd | missed output edges of the AVDD-to-PVDD level shifters | <= 0 | 0 at ss_cold pvdd=5.6 | 0 to 0 (1 point) | transistors, block schematic | met | S11 |
| ls_flip | missed output edges of the AVDD-to-PVDD level shifters at every corner | <= 0 | 0 at tt | 0 to 0 (5 points) | transistors, block schematic | met | S11 |
| skew_lowavdd_highpvdd | feedback-chopper against virtual-ground-chopper transitions at low AVDD and high PVDD | <= 2 ns | 0.488 ns at ss_cold pvdd=5.6 | 0.488 to 0.488 ns (1 point) | transistors, block schematic | met | S11 |
| probe_draw_gap_ohm | probe_draw_gap_ohm | <= 0.001 ohm | 1.935e-07 ohm at tt | - | probe_psrr: transistors, A1 extracted; probe_model: model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | met | S11 |
| a1_gain_20k | a1_core alone, R_FB fed back from O1 through an ideal fb_chopper: closed-loop gain at 20 kHz, extracted | 11.3 to 12.1 dB | 11.441 dB at ss_hot | 11.441 to 11.792 dB (5 points) | A1 extracted | met | S11 |

### Unmet

Rows listed in signoff/pending, each with its reason's first clause:

- `jurlo:spec:psrr_floor`: unmet or not yet shown at every corner: the psrr record's 40 and 60 kHz bins against the ripple
- `jurlo:spec:carrier_mean`: unmet: the carrier's differential mean at 25 us is 7.90-22.65 mV with the kit's mismatch over the five corners in S11
- `jurlo:spec:stress_lv_power`: unmet: 2.169-2.215 V at the five corners in S11, worst at ss_cold across 1.8 V devices inside the bootstrapped switches, limit 1.95 V
- `jurlo:spec:stress_lv_idle`: unmet: 2.0705 V at tt in S11, the same switch nodes as stress_lv_power
- `jurlo:spec:seq_avdd_out_avg`: unmet at ss_cold: 106.92 mV in S11, 330.2 mV in S9 and 107.0 mV in SQ5 over a two-carrier-period window when AVDD returns after a 3 us dropout with ...
- `jurlo:goals:psrr_20k_model_gap_db`: unmet: 6.59 dB against 3 in S11, the model's 98.175 dB at tt against the transistors' 91.59 dB, a mean of two bounds
- `jurlo:faults:hb_dead_time_resistor`: a listed miss: with the bridge's dead-time resistors ten times too long, the bridge's dead time grows from 4.6 to 25 ns and the model's THD+N at 1 ...

Other open items in signoff/pending:

- `loopgain-ci`: review D4's rows pm_mod_tran and mod_fu_tran run as `make loopgain`, not in CI: two 125 us whole-circuit runs with A1 extracted do not fit CI's time ...
- `clk-duty`: review D13 is open: the carrier still turns a CLK duty error into a differential mean

<!-- end of rows -->
