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
| RST_N | in | AVDD logic | reset, active low: holds the chopping clock, EN and the carrier at their start values. No synchroniser yet: a release is timed as an input 1 to 100 ns after CLK's rise (pending: rst-sync) |
| DIV20 | in | AVDD logic | 1 divides CLK by 20 (chop at 105 kHz, a test setting); 0 by 21 (100 kHz). Pulled down inside: floating reads 0 |
| OUTP, OUTN | out | PVDD | the bridge's two legs, each switching between PGND and PVDD (AD mode: OUTP from PWM, OUTN from PWMB); the load sits between them |
| AVDD, AGND | supply | | 1.7 to 1.9 V: analog blocks, logic, low-voltage choppers (1.8 V devices) |
| PVDD, PGND | supply | | 4.5 to 5.5 V: bridge, feedback chopper, level shifters (g5v0d10v5 devices) |

## Operating range

| quantity | range | note |
|---|---|---|
| AVDD | 1.7 to 1.9 V | |
| PVDD | 4.5 to 5.5 V | the stress rows allow 0.1 V of ripple above it |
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

What is unmet is listed at the end of the figures, from signoff/pending.

<!-- rows: generated by tools/datasheet.py; do not edit -->

## Figures

Run **none**: no sign-off run yet: every row reads not run until `make datasheet` after `signoff run` on signoff/jurlo.toml and signoff/a1.toml.

Generated by `tools/datasheet.py` from signoff/pending and these configurations:

- signoff/jurlo.toml: not run
- signoff/a1.toml: not run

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
| psrr_20k | PSRR at 20 kHz, 200 mVpp on PVDD, inputs shorted through their source | >= 70 dB | - | - | transistors, A1 extracted | not run | none |
| gain_20k | closed-loop gain at 20 kHz, differential bridge output | 11.5 to 12.5 dB | - | - | transistors, A1 extracted | not run | none |
| skew | feedback chopper against virtual-ground chopper, both chop edges | <= 2 ns | - | - | transistors, block schematic | not run | none |
| efficiency | efficiency at 0.5 W into 8 ohm at 20 kHz, both supplies | >= 75 % | - | - | transistors, A1 extracted | not run | none |
| thdn_1k | THD+N at 1 kHz and 0.5 W, 20 kHz bandwidth | <= -70 dB | - | - | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | unmet (not run); pending: the real-number model is not built yet: model.thdn_db has no bench | none |
| idle | idle power, both supplies, inputs shorted | <= 26 mW | - | - | transistors, A1 extracted | not run | none |
| pm_a1_cmfb | phase margin, A1's common-mode loop | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_a2 | phase margin, A2 as the second integrator | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_modulator | phase margin, PWM loop | >= 45 deg | - | - | transistors, block schematic | not run | none |
| startup | bias cells after 1 us and 1 ms supply ramps, against a forced start | <= 5 % | - | - | transistors, block schematic | not run | none |
| logic_failures | failures of the logic's self-checking bench around the model | <= 0 | - | - | RTL (Verilator and Icarus) | not run | none |
| logic_unknown | outputs X or Z after reset (Icarus) | <= 0 | - | - | RTL (Verilator and Icarus) | not run | none |
| flow_violations | routing violations, stock OpenROAD flow | <= 0 | - | - | stock OpenROAD flow | not run | none |
| flow_setup | worst setup slack, slow and fast corners, 5 % derate | >= 0 ns | - | - | stock OpenROAD flow | not run | none |
| flow_hold | worst hold slack, slow and fast corners, 5 % derate | >= 0 ns | - | - | stock OpenROAD flow | not run | none |
| psrr_20k_stretch | PSRR at 20 kHz, stretch | >= 79 dB, stretch | - | - | transistors, A1 extracted | not run | none |
| psrr_217 | PSRR at 217 Hz, stretch | >= 100 dB, stretch | - | - | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | not run | none |
| psrr_20k_tt | PSRR at 20 kHz, mean of the two samples at tt | none (recorded) | - | - | transistors, A1 extracted | not run | none |
| psrr_20k_model_tt | the model's PSRR at 20 kHz, mean of the two samples at tt | none (recorded) | - | - | model (parameters from block simulations at the corner; THD+N includes the model's noise estimate) | not run | none |
| psrr_20k_model_gap_db | model against transistors: PSRR at 20 kHz at tt | <= 3 dB | - | - | psrr_20k_model_tt: model (parameters from block simulations at the corner; THD+N includes the model's noise estimate); psrr_20k_tt: transistors, A1 extracted | unmet (not computed: psrr_20k_model_tt, psrr_20k_tt not run); pending: the model side of the agreement is not built yet | none |

### The project's rows

The design reviews' findings and the error budget (signoff/jurlo.toml, signoff/inc/), and A1 alone (signoff/a1.toml).

| row | what it is | limit | worst, where | range | source | status | run |
|---|---|---|---|---|---|---|---|
| mod_fu_standin | unity-gain frequency of the PWM loop's linear stand-in, beside mod_fu_tran | <= 668 kHz | - | - | transistors, block schematic | not run | none |
| pm_a1_cmfb_p1 | review D2: A1's CM loop with the SC CMFB in phase P1, sink gates on the return side | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_a1_cmfb_p2 | review D2: A1's CM loop with the SC CMFB in phase P2, sink gates on the return side | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_a2_cm | review D3: A2's common-mode loop in place | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_carrier_dm | review D3: the carrier OTA's differential loop with its R_t, C_s, C_t, R_leak network, broken at the OTA's ... | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_carrier_cm | review D3: the carrier OTA's common-mode loop, broken between its sense node and its CMFB pair's gate | >= 45 deg | - | - | transistors, block schematic | not run | none |
| pm_vcm_buf | review D3: the bias cell's VCM follower into its estimated in-circuit load | >= 45 deg | - | - | transistors, block schematic | not run | none |
| bias_loop | review D3: the constant-gm core's positive-feedback loop, its largest \|T\| over 10 Hz-1 GHz | <= -3 dB | - | - | transistors, block schematic | not run | none |
| ron_chin | review R1: CH_in's on-resistance over 0.45-1.35 V, chopped every 5 us as in the circuit | <= 100 ohm | - | - | transistors, block schematic | not run | none |
| ron_chin_delta | review R5: CH_in's on-resistance change over 0.45-1.35 V | <= 10 ohm | - | - | transistors, block schematic | not run | none |
| ron_chvir | review R1: CH_vir's on-resistance over 0.9-1.5 V | <= 300 ohm | - | - | transistors, block schematic | not run | none |
| ron_chfb_rails | review R1: the CH_fb path at the rails, where a PWM output dwells | <= 1500 ohm | - | - | transistors, block schematic | not run | none |
| ron_chfb_mismatch | review R6: the FBP and FBN paths' difference averaged over the two output states, systematic part | <= 3 ohm | - | - | transistors, block schematic | not run | none |
| cmp_duty_err | review R2: PWM duty against the ideal 0.5 + 0.5 vin/Vpk at -95..+95 % of the carrier, the real carrier and ... | <= 2 % | - | - | transistors, block schematic | unmet (not run); pending: 2.44 % duty error at +-95 % of the carrier | none |
| cmp_duty_err_93 | review R2: as cmp_duty_err, within +-93 % of the carrier, the modulation the plan sizes the comparator for | <= 2 % | - | - | transistors, block schematic | not run | none |
| a2_icm_margin | review R15: how far A2's input CM sits above the lowest CM at which its pair's tail keeps 90 % of the current ... | >= 0.05 V | - | - | transistors, block schematic | not run | none |
| cmp_icm_margin | review R15: how far the comparator's input CM sits above the lowest CM at which it still decides within the ... | >= 0.05 V | - | - | transistors, block schematic | not run | none |
| stress_g5_vgs_power | largest forward gate drive of CH_fb's switches and the bridge's power devices at 0.5 W: the kit's 5.5 V V_GS ... | <= 5.6 V | - | - | transistors, A1 extracted | unmet (not run); pending: 5.694 and 5.746 V against 5.6 V, on the bridge's own power devices while they conduct reverse current | none |
| stress_g5_vgs_idle | as stress_g5_vgs_power, at idle | <= 5.6 V | - | - | transistors, A1 extracted | not run | none |
| stress_chfb_vgs_power | review D1: CH_fb's on gates against their switch terminals at 0.5 W, with the bridge's dead-time excursions | <= 5.5 V | - | - | transistors, A1 extracted | not run | none |
| stress_chfb_vgs_idle | review D1: as stress_chfb_vgs_power, at idle | <= 5.5 V | - | - | transistors, A1 extracted | not run | none |
| stress_g5_vgoff_power | largest reverse gate voltage of CH_fb and the bridge at 0.5 W, e.g. an off high side's gate at PVDD with its ... | <= 10.5 V | - | - | transistors, A1 extracted | not run | none |
| stress_g5_vgoff_idle | as stress_g5_vgoff_power, at idle | <= 10.5 V | - | - | transistors, A1 extracted | not run | none |
| stress_g5_vds_power | largest drain-source voltage of CH_fb and the bridge at 0.5 W: the family's 10.5 V drain rating | <= 10.5 V | - | - | transistors, A1 extracted | not run | none |
| stress_g5_vds_idle | as stress_g5_vds_power, at idle | <= 10.5 V | - | - | transistors, A1 extracted | not run | none |
| stress_g5_rail_power | PVDD - PGND inside the pins at 0.5 W, which bounds every other g5v0d10v5 device: 5.5 V plus the specified ... | <= 5.6 V | - | - | transistors, A1 extracted | not run | none |
| stress_lv_power | largest voltage between two terminals of any device of the eight bootstrapped switches at 0.5 W, the switch's ... | <= 1.95 V | - | - | transistors, A1 extracted | unmet (not run); pending: 2.16-2.24 V at every corner across 1.8 V devices inside the bootstrapped switches against 1.95 V | none |
| stress_lv_idle | as stress_lv_power, at idle | <= 1.95 V | - | - | transistors, A1 extracted | unmet (not run); pending: 2.08 V at tt, the same bootstrapped-switch nodes as stress_lv_power | none |
| skew_samples | review D5: feedback-chopper against virtual-ground-chopper commutation with CHOPLV loaded as in a1_core, two ... | <= 2 ns | - | - | transistors, block schematic | not run | none |
| skew_asym_samples | review R7, D5: \| \|dt_rise\| - \|dt_fall\| \| with CHOPLV loaded as in a1_core, two fixed-seed mismatch samples a ... | <= 0.3 ns | - | - | transistors, block schematic | not run | none |
| seq_pvdd_out_avg | PVDD ramped with AVDD at 0: largest \|average of OUTP - OUTN\| over two carrier periods | <= 100 mV | - | - | transistors, A1 extracted | not run | none |
| seq_pvdd_ipvdd_pk | PVDD ramped with AVDD at 0: peak PVDD current | <= 50 mA | - | - | transistors, A1 extracted | not run | none |
| seq_avdd_out_avg | AVDD out for 3 us and back with PVDD up: largest \|average of OUTP - OUTN\| over two carrier periods from the ... | <= 100 mV | - | - | transistors, A1 extracted | unmet (not run); pending: 179.8 mV over a two-carrier-period window when AVDD returns after a 3 us dropout with PVDD up | none |
| seq_avdd_ipvdd_pk | AVDD out and back with PVDD up: peak PVDD current, switching included | <= 1500 mA | - | - | transistors, A1 extracted | not run | none |
| seq_rst_out_avg | start from RST_N released at four CLK phases: largest \|average of OUTP - OUTN\| over two carrier periods | <= 100 mV | - | - | transistors, A1 extracted | unmet (not run); pending: the output's differential average over two-carrier-period windows reads 121.9-1100.8 mV with RST_N released at CLK phases ... | none |
| seq_rst_ipvdd_pk | start from RST_N released at four CLK phases: peak PVDD current, switching included | <= 1500 mA | - | - | transistors, A1 extracted | not run | none |
| chin_boot_first | review D6: CH_in's crossed switches' gate-to-input voltage 30 ns into the first chop after EN, over the same ... | >= 0.9 | - | - | transistors, A1 extracted | unmet (not run); pending: CH_in's crossed switches reach 0.837 of their second chop's gate drive at the first chop | none |
| dr_chfb | error budget term ch_fb at its 90 dB allocation: the CH_fb path's on-resistance mismatch after chopping ... | <= 3.51 ohm | - | - | transistors, block schematic | not run | none |
| dr_chin | error budget term ch_in at its 90 dB allocation: CH_in's on-resistance mismatch after chopping, at the input ... | <= 1.97 ohm | - | - | transistors, block schematic | not run | none |
| a1_cmrr | error budget term a1_cmrr at its 90 dB allocation: A1's chopped common-mode rejection at 20 kHz | >= 83.98 dB | - | - | transistors, block schematic | not run | none |
| psrr_floor | review D9: the psrr record's floor against the ripple, 10 dB past the 79 dB stretch so that psrr_db measures ... | >= 89 dB | - | - | transistors, A1 extracted | unmet (not run); pending: the psrr record's 40 and 60 kHz bins sit 74.9-90.1 dB under the ripple at tt, ss_cold, ss_hot and ff_hot | none |
| skew_asym | review R7: \|dt_rise\| - \|dt_fall\| of the two chop directions, at commutation | <= 0.3 ns | - | - | transistors, block schematic | unmet (not run); pending: 0.318 and 0.334 ns against 0.3 ns on the nominal circuit | none |
| chop_edge_psrr | review R4: least time between a chop and an output edge, idle | >= 5 ns | - | - | transistors, A1 extracted | not run | none |
| chop_edge_power | review R4: least time between a chop and an output edge, at 0.5 W | >= 5 ns | - | - | transistors, A1 extracted | not run | none |
| chop_regular_psrr | chop half-periods that are not 10.5 CLK periods over the whole psrr run: the logic in d_cosim must count ... | <= 0 | - | - | transistors, A1 extracted | not run | none |
| chop_regular_power | chop half-periods that are not 10.5 CLK periods over the whole power run | <= 0 | - | - | transistors, A1 extracted | not run | none |
| carrier_mean | review R10 and the second review's case 1: the carrier's differential mean over the carrier period ending at ... | <= 1 mV | - | - | transistors, A1 extracted | unmet (not run); pending: the carrier's differential mean at 25 us is 3.2-27.9 mV with the kit's mismatch over the five corners | none |
| ls_flip_lowavdd_highpvdd | missed output edges of the AVDD-to-PVDD level shifters | <= 0 | - | - | transistors, block schematic | not run | none |
| ls_flip | missed output edges of the AVDD-to-PVDD level shifters at every corner | <= 0 | - | - | transistors, block schematic | not run | none |
| skew_lowavdd_highpvdd | feedback-chopper against virtual-ground-chopper transitions at low AVDD and high PVDD | <= 2 ns | - | - | transistors, block schematic | not run | none |
| a1_gain_20k | a1_core alone, R_FB fed back from O1 through an ideal fb_chopper: closed-loop gain at 20 kHz, extracted | 11.3 to 12.1 dB | - | - | A1 extracted | not run | none |

### Unmet

Rows listed in signoff/pending, each with its reason's first clause:

- `jurlo:spec:psrr_floor`: unmet: the psrr record's 40 and 60 kHz bins sit 74.9-90.1 dB under the ripple at tt, ss_cold, ss_hot and ff_hot
- `jurlo:spec:carrier_mean`: unmet: the carrier's differential mean at 25 us is 3.2-27.9 mV with the kit's mismatch over the five corners
- `jurlo:spec:stress_lv_power`: unmet: 2.16-2.24 V at every corner across 1.8 V devices inside the bootstrapped switches against 1.95 V
- `jurlo:spec:skew_asym`: unmet at ss_hot and ff_hot: 0.318 and 0.334 ns against 0.3 ns on the nominal circuit
- `jurlo:spec:stress_lv_idle`: unmet: 2.08 V at tt, the same bootstrapped-switch nodes as stress_lv_power
- `jurlo:spec:stress_g5_vgs_power`: unmet at ff_cold and ff_hot: 5.694 and 5.746 V against 5.6 V, on the bridge's own power devices while they conduct reverse current
- `jurlo:spec:seq_rst_out_avg`: unmet at ss_cold: the output's differential average over two-carrier-period windows reads 121.9-1100.8 mV with RST_N released at CLK phases ...
- `jurlo:spec:cmp_duty_err`: unmet at ss_cold: 2.44 % duty error at +-95 % of the carrier
- `jurlo:spec:seq_avdd_out_avg`: unmet at ss_cold: 179.8 mV over a two-carrier-period window when AVDD returns after a 3 us dropout with PVDD up
- `jurlo:spec:chin_boot_first`: unmet at ss_cold: CH_in's crossed switches reach 0.837 of their second chop's gate drive at the first chop
- `jurlo:spec:thdn_1k`: the real-number model is not built yet: model.thdn_db has no bench
- `jurlo:goals:psrr_20k_model_gap_db`: the model side of the agreement is not built yet

Other open items in signoff/pending:

- `model`: the real-number SystemVerilog model under Verilator, its command bench and the rows that read it are not built yet
- `fault-circuit`: the circuit fault that must move a figure of the model is not built yet
- `loopgain-ci`: review D4's rows pm_mod_tran and mod_fu_tran run as `make loopgain`, not in CI: two 125 us whole-circuit runs with A1 extracted do not fit CI's time ...
- `dc-state`: review D10 is open: the psrr deck's operating point at ff_cold needs ngspice's transient fallback
- `clk-duty`: review D13 is open: the carrier still turns a CLK duty error into a differential mean
- `rst-sync`: RST_N enters chop_clock's ten flops without a synchroniser: the flow times it as an input 1-100 ns after CLK's rise, but the benches and a board ...

Not run, or not at every point, and not listed in signoff/pending (55 rows): `psrr_20k`, `gain_20k`, `skew`, `efficiency`, `idle`, `pm_a1_cmfb`, `pm_a2`, `pm_modulator`, `startup`, `logic_failures`, `logic_unknown`, `flow_violations`, `flow_setup`, `flow_hold`, `mod_fu_standin`, `pm_a1_cmfb_p1`, `pm_a1_cmfb_p2`, `pm_a2_cm`, `pm_carrier_dm`, `pm_carrier_cm`, `pm_vcm_buf`, `bias_loop`, `ron_chin`, `ron_chin_delta`, `ron_chvir`, `ron_chfb_rails`, `ron_chfb_mismatch`, `cmp_duty_err_93`, `a2_icm_margin`, `cmp_icm_margin`, `stress_g5_vgs_idle`, `stress_chfb_vgs_power`, `stress_chfb_vgs_idle`, `stress_g5_vgoff_power`, `stress_g5_vgoff_idle`, `stress_g5_vds_power`, `stress_g5_vds_idle`, `stress_g5_rail_power`, `skew_samples`, `skew_asym_samples`, `seq_pvdd_out_avg`, `seq_pvdd_ipvdd_pk`, `seq_avdd_ipvdd_pk`, `seq_rst_ipvdd_pk`, `dr_chfb`, `dr_chin`, `a1_cmrr`, `chop_edge_psrr`, `chop_edge_power`, `chop_regular_psrr`, `chop_regular_power`, `ls_flip_lowavdd_highpvdd`, `ls_flip`, `skew_lowavdd_highpvdd`, `a1_gain_20k`.

<!-- end of rows -->
