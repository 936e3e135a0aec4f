# Design failures

Each failure met while building Jurlo, with its cause and its fix. Block-level runs are the block benches under
benches/blk/ at tt; whole-circuit runs are the sign-off benches under benches/.

## First cut (issue 2)

### Benches
- **The PSRR bench's 5 ns step limit misplaced PWM edges.** ngspice at times took one ~1.9 ns step across a whole
  PWM edge (comparator, AVDD gates, level shifter, PVDD logic and gate chains switched in one step), so that
  bridge edge landed ~1.1 ns early; in the nominal tt run 14 of 105 falling edges did, all at PVDD < 4.93 V: a
  20 kHz duty error that read as 63.96 dB. A 1 ns limit alone still shifted edges in one deck; 1 ns with
  `.option trtol=1` placed every edge at its 3.2 ns and read 91.0 dB in a run with a regular chop. Fix: every
  whole-circuit bench uses a 1 ns limit and trtol 1.
- **The chopping clock, run by ngspice's d_cosim in Icarus, sometimes took one CLK rising edge twice:** chop halves
  of 9.5 (or a pair of 10) instead of 10.5 CLK periods, in 5 of the 8 psrr runs of the first full sign-off run
  (ff_cold and ss_hot, never at tt). Cause: the adc_bridge in front of the logic had two thresholds, AVDD/2
  +- 10 mV, and outputs UNKNOWN between them; CLK's 100 ps edge crosses that band in about 1 ps, and when an
  analog time point landed inside it Icarus saw CLK go 0 -> x -> 1, and `posedge` fires on both steps. A debug
  copy of the RTL printing every input change showed `CLK=x` 16 ps before `CLK=1` and the count going up by two;
  d_cosim itself logged no event in the past. The unbalanced chop half leaves the chopped residues unbalanced:
  ff_cold sample 1 read 49.7 dB and 85.6 dB after the fix, ss_hot sample 2 64.8 and 77.5 dB. Fix: one threshold
  (in_low = in_high = AVDD/2), so the bridge never sends x into logic that acts on edges; and the benches count
  irregular chop halves over the whole run (measure.py chopgap --chop-half; project rows chop_regular_psrr and
  chop_regular_power), so such a run cannot pass unseen.
- **The CH_fb sense-line resistors were too small for their place.** They sit on the output side of CH_fb, so their
  mismatch is not chopped: like a CH_fb switch's, it is a residual R_FB mismatch (budget <= 3.5 ohm). One
  w 1.41 x l 3.1 unit had sigma 9.4 ohm a side (60-pair Monte Carlo). Fix: three separate w 5.73 x l 51.6 units
  in parallel a side, sigma 0.65 ohm a side, 0.92 ohm between sides.

### Models and simulator
- **A fingered device stopped ngspice with "Dsub = -0.197 is negative"** (nfet_01v8, L 1, W 4, nf 2). Cause: the
  kit bins its models on width per finger only under `set ngbehavior=hsa`; without it ngspice picks a bin whose
  parameters are invalid. Fix: a `.spiceinit` with `set ngbehavior=hsa` and `set ng_nomodcheck` wherever ngspice
  runs outside signoff (signoff's own .spiceinit has both). Also: the same W gives a different bin at nf = 4 than at
  nf = 1 (46.5 against 50.9 uA in one mirror), so the nf = 1 tables in sizing/ are a starting point for fingered
  devices, not their last word.
- **g5v0d10v5 devices wider than about 1000 um found no model** ("could not find a valid modelname"). Cause: the
  kit bins those models on total width. Fix: power and driver devices are at most 1000 um an instance, paralleled
  with m= (they are not matched units, so one shared mismatch draw is right for them).
- **A node named `gnd` inside a subcircuit is ngspice's ground.** The bridge's dead-time sense node was so named:
  the break-before-make feedback was grounded, dead time was zero, and the bridge shot through (idle PVDD 13 mW).
  Fix: the nodes are `gn_dly`/`gp_dly`.
- **The whole-circuit power run stopped on "timestep too small"** near 0.5 W (at 12.6 us; then, with other options,
  at 11.2, 10.2 and 7.8 us), always while an output sat a body-diode drop past a rail in the dead time with
  0.2-0.34 A in the coil. ngspice named an unrelated node each time (a carrier source's branch, then the reset
  source's). Tighter reltol, gear integration, more iterations (itl4), a larger gmin and tighter abstol/vntol all
  failed at the same instant. Cause: the CH_fb transmission gates were tied straight to the bridge outputs, so
  their own source junctions were forward-biased hard at -0.95 V and PVDD + 0.9 V. Feeding fb_chopper through
  clamped ideal buffers, or through 1 kohm, both ran through. Fix: a 1 kohm res_high_po sense-line resistor per
  output at fb_chopper's inputs (1 % of R_FB, +0.09 dB of gain). The gate-stress side of the
  same excursion (review R13) is still open. The carrier's `vos` test hook (a 0 V source at its OTA's input) went
  too: a switch in the product for a test, which the offset case does not need (the psrr bench's mismatch samples
  print the carrier's differential mean).
- **The bridge's coil current, stepped in 10 ps at the start of a block bench, stopped the run on timestep.** Fix:
  the bench ramps its pre-charge source over 1 ns (80 uA of error).
- **The first loops bench did not finish its transient in 16 minutes.** The transient that measures the modulator
  gain and t_pwm (carrier, comparator, bridge) also simulated the bench's three .ac circuits (three A1 and two A2
  copies with 1 kF / 1 GH loop breaks). Fix: every source of the .ac circuits is scaled by a parameter that is 0
  during the transient and 1 after it (alterparam, reset): the transient then takes about 11 s. Also met there:
  `{pvdd}` is not substituted inside `.control`; the bench measures PVDD from its own node instead.
- **A `.meas` result cannot be used in `.control` expressions, and a failed measure keeps an older value.** Fix: the
  benches measure in control mode (`meas tran ...`) on vectors made with `let` (control-mode `meas` takes no
  `par()` expression), and print only what measured.

### Bias and A1 (a1_core)
- **Bootstrapped switches have no DC operating point.** A switch on from t = 0 sat with its gate near AVDD, never
  bootstrapped, and A1 integrated at -0.15 mV/us instead of -20. Fix: a1_core gates the CH_in and CH_vir clocks
  with EN (one NOR, one NAND), so the rise of EN is a real turn-on for every switch that is then on.
- **C1 shorted per side (S to O1) while EN = 0 forced O1 to X's 1.22-1.53 V;** after EN rose, A1 sat about 3 us with
  its PMOS cascodes in triode and did not integrate. Fix: the reset is differential (O1P-O1N and S_P-S_N joined,
  O1 tied to VCM, the CMFB's control to its reference), so both C1 keep the running common-mode charge and hold
  no differential charge (review R12's intent: no wind-up on A1's offset, no step at release).
- **The SC CMFB left A1's output common mode 25 mV low.** Cause: this CMFB sets Vocm = VCM + (VCTRL - VBNR), and the
  VBNR diode was sized for 80 uA where the sinks carry about 60 uA. Fix: the diode was resized from the simulated
  current density (W 2 -> 2.65 um): 5-6 mV.
- **A1's first open-loop gain was 61 dB.** Cause: the PMOS current source sat at Vds 0.19 V against Vdsat 0.18 V.
  Fix: lower cascode bias (source Vds 0.27 V) and L = 1, W = 120 cascodes: 74.4 dB, swing to 1.349 V at 1.7 V.
- **The on-resistance bench forced 10 uA into a switch still open,** driving its far node out: the coupling at
  turn-on cost 0.25 V of bootstrap and the bench read 37.6 ohm with a 9.9 ohm change (CH_in was widened from 20 to
  30 um on that reading). Fix: the current starts after turn-on, with a 1 Gohm keeper: 30 ohm, 3.2 ohm change.
- **A block bench's ideal loop stand-in biased the closed-loop gain by 2.2 %** (it sat at -158 degrees at 20 kHz).
  Fix: a stiffer stand-in (kp 20, integral corner 50 kHz): 0.17 % residual.
- **The CMFB loop bench printed 180 degrees of margin from a railed operating point:** the 1 Tohm path that fixes
  the switched-capacitor CMFB's floating node lost against the junctions' 1e-12 gmin. Fix: 1 Gohm, with the sweep
  from 10 kHz (the path carries < 1 % of the capacitive feedback there).

### A2, carrier, comparator
- **A2's first DC gain was 57.4 dB.** Cause: the second-stage lvt PMOS at L 0.5 had an intrinsic gain near 25, and
  250 kohm CMFB sense resistors loaded the output. Fix: L 1, W 56 and 530 kohm sense resistors: 64.2 dB.
- **The carrier triangle had steps at its corners (3.6 % duty error).** Cause: in a single-stage OTA integrator the
  virtual ground steps by 2I/gm (~60 mV) at each CLK edge and C_t passes the step to the output. Fix: 3.3 kohm
  (about 1/gm) in series with C_t cancels the zero, C_t 4.28 -> 3.85 pF: duty error 0.47 %.
- **Carrier common-mode error of 3.1 mV.** Cause: the OTA loads copy the CMFB diode at a 0.23 V different drain
  voltage. Fix: L 2 (1.08 mV), then a +0.8 % diode width (0.23 mV, tuned at tt only).
- **PWM and PWMB switched 3 ns apart.** Cause: two mirror-image paths from an input of gain ~12; the first
  inverter's threshold 0.1 V off balance gave each output ~8 mV of offset in opposite directions. Fix: one
  decision node, PWMB through a transmission gate and PWM through one inverter, matched.
- **The carrier's mean jittered by +-0.4 mV between windows with a 1 ns step limit** (numerical). Fix: its block
  bench limits the step to 0.25 ns.
- **The carrier's leak resistor amplifies every static error at its virtual grounds** by (1 + R_leak/R_t) = 8.3:
  with the kit's mismatch the differential mean sits at 12-22 mV in the block bench (benches/blk/carrier_mc.sp,
  tt_mm seeds 1-4) and 21-32 mV in the full sign-off run. Attempts, recorded: (1) the carrier OTA chopped at the
  CLK edges (input chopper at the pair's gates, output chopper at its outputs), so its offset scales alternate
  slopes instead of moving the mean: 0.4-1.7 mV left in the block bench; (2) with that, R_t drivers 4x the unit
  inverter (their on-resistance mismatch is a static drive error too): <= 0.71 mV over 8 tt seeds, 4 ss_hot,
  2 ss_cold and 2 ff_cold ones in the block bench, and 7.0-11.3 mV in the whole circuit at every corner (CI run
  of commit eb75f2c), where the comparator's sums now dominate (they draw a DC current from the carrier, and the
  mean moves by -0.12 (O2P - O2N)); (3) 45 pF in series with each R_t: a ~7 us start mode (1.43 mV at 25 us),
  not kept. Attempt 2 is not in the design: with the chopped carrier in the loops bench's deck, the .ac solution
  of A1's common-mode loop came out wrong (its loop gain rose with frequency to 240 dB; without that carrier
  instance, or with the unchopped one, the same deck gave 84.2 degrees), and its cause was not found in time.
  carrier_mean stays pending.
- **The carrier's first chopper had gate and source swapped** (the pair's gates floated, the OTA railed, the carrier
  became a 1.06 V square wave). Fix: nfet pins in the order d g s b.
- **No model for pfet_01v8_lvt at L 0.15** ("could not find a valid modelname"). Fix: the carrier's transmission
  gates use pfet_01v8; lvt pfets need L >= 0.35.

### H-bridge and feedback chopper
- **The feedback chopper's polarity was inverted** (CHOP = 0 joined FBP to OUTP). Cause: two inverters in the delay
  left CHOP non-inverted. The skew bench's settled currents showed it. Fix: one inverter less.
- **Dead time against diode conduction.** The gates swing in about 0.5 ns, so the body diode conducts for nearly the
  whole dead time: a 30 kohm sense resistor gave 5.2-5.9 ns of dead time and up to 5.8 ns of conduction. Fix (so
  far): 24 kohm, diode conduction <= 4.92 ns, but dead time 4.33-4.99 ns, under the 5 ns of the plan's budget. Open:
  both hold together only with slower gate edges.
- **A half-size last driver stage (taper 8, to slow the gate edges) cost 13 points of bridge efficiency** at 87 %
  duty (+250 mW from PVDD). Cause not found. Fix: back to taper 4.

## Corners and drawn A1 (issue 6)

### Whole circuit at the corners
- **Gain 12.98 dB and PSRR 40-62 dB at ff_hot (review D12) came from CH_vir's bootstrap, not from CH_fb.** Seen: the
  virtual ground X carried 61.6 mV at 20 kHz while A1's inputs carried 1.1 mV; a one-switch bench at ff, 85 C showed
  the bootstrapped gate falling from 2.93 to 1.90 V within 3 us of an on-phase (flat at tt, ff_cold, ss_hot); the
  on-resistance rows read CH_in 2727 ohm and CH_vir 90.8 kohm at ff_hot. Cause: a1_bsw's lvt pfets on T, G and Q
  (MC, MT, MQP) leaked at ff, 85 C; Q rose, MT let go and MC pulled T back to AVDD. Fix: those three as pfet_01v8
  at L 0.35: the gate holds 3.04 V over 5 us at ff_hot; CH_in 31.4-38.0 ohm and CH_vir 162.8-177.1 ohm at ss_cold
  and ff_hot (chop_ron); gain at ff_hot 12.147 dB in the power run made with the change.
- **CH_fb's off switches did conduct past the rails (the review's suspicion), but that was not the gain failure.**
  Seen in a power run at ff_hot on the first-cut cell: up to 0.12 mA in each dead time through an off nfet with its
  gate at 0 and a terminal at -0.64 V, and on gates at ~6.3 V (review D1); the off-state charge was 0.05-0.1 % of the
  feedback charge. Fix for both: a 20 pF cap on each 1 kohm sense line (the dead-time spikes cannot cross it; a
  matched RC delays the square wave, it does not change its average) and a reduced-swing CH_fb drive (nfet gates 0
  to VGH, pfet gates VGL to PVDD, VGH = PVDD - VGL = 9/11 PVDD): CH_fb's largest gate drive 4.16-4.96 V.
- **A1's chopped CMRR missed the budget's 84 dB** (81.3 dB at ss_cold, 4 of 10 samples under; benches/a1_cmrr.sp).
  Cause: the NMOS sinks sit outside A1's choppers, and the CMFB moves their gates to carry C1's common-mode
  current, so their mismatch turned common mode into an in-band differential current. Fix: a fourth chopper
  swapping the sinks between the outputs (four lvt nfets): 102.0-112.8 dB over five corners and two samples.
- **The duty-proof carrier (40 pF in series with each R_t, review D13) cost the whole circuit its PSRR.** It held
  gain and efficiency within 0.04 dB and 0.02 % at 48 and 52 % CLK duty, but PSRR at tt fell to 57.4 dB with the
  40 and 60 kHz bins at 88 and 67 uV (a psrr run of the committed tree with only carrier.spice changed; with only
  the feedback-chopper changes the same run read 85.6 dB). The coupling caps' mode, (R_t + R_leak) C_s ~ 35 us, is
  the suspect; not shown. Fix: the coupling caps are out; D13 stays open (signoff/pending: clk-duty).
- **The PSRR figure sat on a floor made by the solver (review D9).** Seen: with the ripple off, the tt records with
  the kit's mismatch held 4.3-8.1 uV in the 20, 40 and 60 kHz bins (the figure with the ripple on: 1.2-5.1 uV), and
  per-carrier-period averages of the output that differ from one chop period to the next by 20-190 uV, clustered
  in the periods after each chop: ~10 ps of PWM edge placement that does not repeat. Nominal runs held 0.5-1.6 uV.
  The same mismatch records at reltol 1e-4: 0.14-0.24 uV, a floor of 113 dB. Fix: not in CI (run time with A1
  extracted); signoff/pending: psrr_floor.
- **The whole-circuit decks' probes of a1_core's inner nodes broke with A1 extracted** ("RHS v(xdut.xa1.xchin.xs1.g)
  invalid"): the extracted netlist is flat, x1/n reads x1_n. Fix: the stress and start benches use the flat names.

### Stability benches
- **The carrier's common-mode loop had 37.6-54.4 deg of margin** (a true break; 43.3 at tt, crossing at 43-55 MHz).
  Cause: the CMFB pair's gain put the crossing past the pole at NCM. Fix: split tails with 15 kohm between their
  sources: 65-107 deg (40 kohm gave more but a -7.8 mV CM error at ss_cold).
- **Injecting at the VCM pin misread the degenerated carrier** (14.7 dB of DC loop gain against 1.5 dB from a true
  break at ss_cold): with split tails the pair's common-mode gain is large, so a signal on the reference gate is no
  series injection. Fix: a true break through the carrier OTA's CMS/CMSG pins.
- **A1's CMFB .ac read a loop gain rising to 260 dB** once the sink chopper was in. Cause: the 1 kF / 1 MH break left
  admittances of 1e12 S beside the gates' 1e-4 S. Fix: an ideal-source break with a 1 Mohm / 1 uF DC path and
  followers at the sinks' drains. The first cut's "chopped carrier breaks the loops .ac" was probably the same.
- **The loops bench's transient stopped on "timestep too small" at 0.6 us:** the bridge was enabled from t = 0 and the
  operating point left 0.57 A in the coil. Fix: the bridge is enabled after the carrier's release.
- **The chopper on-resistance bench jumped between 14 and 36 ohm between half-periods:** 10 uA gave 0.3 mV, under the
  solver's tolerance on a 1 V node. Fix: 100 uA and reltol 1e-5.

### Start and sequencing
- **An output average over 1 us windows read the PWM, not a DC step:** 1 us is 2.1 carrier periods, so the +-PVDD
  square wave leaked +-0.24-0.49 V into it. Fix: windows of two carrier periods (0.952 us), with a test.
- **The start at ss_cold depends on RST_N's CLK phase** (first carrier period after EN averaging -1.6 V; windows of
  154-809 mV). Likely cause: the carrier's reset is released by RST_N with no relation to CLK. Not fixed
  (signoff/pending: seq_rst_out_avg).
- **ff_cold's operating point still needs ngspice's transient fallback (review D10).** Tried on copies of the psrr
  deck: an ideal bias or an ideal VCM converge; a 4x or 16x stronger VCM follower, rshunt, no hysteresis, DC logic
  outputs, 1 Gohm leaks in a1_bsw, no O1-to-VCM reset switches do not. The fallback solution has VCM at 1.69 V:
  while EN = 0, A1's open-loop common-mode current (over 40 uA at ff_cold) fights the 10 uA VCM follower through
  O1's reset switches. Not fixed (signoff/pending: dc-state; the third-cut section below finds that A1's sinks
  were off in reset, which this cause left out).

### Layout
- **MIM too close to the wiring tracks** (capm.11, capm.2b_a: 134 Magic and 32 KLayout errors). Fix: the channels
  start 1.6 um above each MIM row.
- **Metal4 minimum area** (met4.4a) on one-track port columns. Fix: columns run 0.5 um past their end tracks.
- **Unequal P/N wiring load in the mirrored rows** (INP/INN 72/101 fF, XP/XN 91/107 fF). Cause: each track ran
  from its column only to the net's last pin. Fix: every column net's track runs the whole row: 100/104 and
  117/111 fF.
- **The layout fell behind the schematic** when the sink chopper went into a1_ota (LVS: 19 lvt nfets against 23).
  Fix: the four switches drawn, mirrored, in the OTA's row.
- **Magic refused a cell "on an exact copy of itself"** after a device was generated, deleted and generated again.
  Fix: gencell_makecell once, then getcell.
- **The layout fault's build read as "no catch":** the Makefile's error grep matched Magic's harmless "writing
  out-of-date timestamp". Fix: match only lines starting `Error` or `Can't`, and check that the GDS exists.

## Third cut of issue 6 (branch wip/third-cut, commit eb1c45a; not on main, not run as a whole)
Each fix below was run only as stated; none has been through `signoff run` with the others, so main keeps the
second cut and signoff/pending keeps each row.
- **D10, two undefined reset states.** A copy of the psrr deck cut to 0.3 us (all in reset), every corner: (1)
  CHOPLV and CHOPLVB both 0 while EN = 0 (fb_chopper's UVLO holds both replica shifters low), so A1's sink chopper
  was off; fix on the branch: phi-bar's replica lane held the other way (CHOPLVB = 1). (2) With the sinks on,
  A1's CM control at VBNR left the sources' and sinks' difference to the 10 uA VCM follower through O1's reset
  switches: VCM 1.16-1.70 V in reset at all five corners; fix on the branch: the CM control tied to O1 in reset
  (sinks diode-connected), O1 off VCM: VCM 0.85-0.96 V, O1 0.76-0.82 V. Newton still fails at 9 of 10 points, and
  at ss_cold sample 1 the transient fallback itself did not end within 30 minutes, so the branch cannot land as
  it is. Tried without effect on Newton: nodesets of all printed nodes, itl1 1000, gmin 1e-10, rshunt 1e9/1e12,
  abstol 1e-10, gear, sparse for KLU, the logic or the carrier as fixed levels, the bootstrapped switches' on-state
  nodes pinned; stubbing A2 or the comparator lets it converge (cause not shown).
- **stress_g5_vgs_power.** Cause: the bridge's gates swung the full rail; a high-side pfet carrying 0.37 A back
  into PVDD saw 5.54 V + I Ron = 5.75 V (ff_hot). Fix on the branch: a cascode in each last driver stage and a
  15:1 hold divider: 5.401 V at ff_hot and 5.351 V at ff_cold, efficiency 85.25 / 87.85 %, gain 12.144 / 12.126
  dB (power, A1's schematic, a tree with the other parts at HEAD); ~0.29 mA a leg more from PVDD; tt, ss and idle
  not run.
- **cmp_duty_err.** Cause: at ss_cold the inverter after the mirror node tripped away from its balance point once
  the tail went triode (+3.6 mV, the -95 % pulses lost). Fix on the branch: a third stage that copies the mirror:
  0.854 % at ss_cold, 0.162 % tt, 0.427 % ff_cold (a copy of cmp_duty.sp with signoff's headers, not signoff sim).
- **seq_rst_out_avg, chin_boot_first.** Cause shown on the carrier block at ss_cold: RST_N opened C_t's shorts at
  any CLK phase, so the loop started on a carrier mean of +244/-70/-264/+76 mV. Fix on the branch: a
  CLK-synchronised, half-slope first half period, EN three CLK periods after the carrier's start and the first CHOP
  one period after EN: out_avg 28.0 mV and boot ratio 0.99994-1.0 at all four phases (ss_cold, A1's schematic,
  with the D10 cells and their transient fallback). seq_avdd_out_avg got worse on it (246.4 mV ss_cold, 281.9 mV
  tt); guess, not shown: the carrier restarts before VCM and the bias have settled.
- **stress_lv.** A bootstrapped switch with a bottom-plate hold, a two-device cascode in the gate pull-down and a
  filtered PHI keeps every device at 1.73-1.93 V at five corners (own block bench), but CH_vir's on-resistance
  rose 4-14 % (259.6 ohm at ss_hot): each node charged from the gate takes bootstrap charge. Its layout is not
  drawn. Also found: power.sp and idle.sp read a1_bsw's nodes by their extracted names, so lv_v cannot be read
  with `--schematic`.
- **psrr_floor, attempts 2 and 3.** reltol 3e-4: floor 97.85-99.31 dB at tt, both samples, 2426 s of CPU a run,
  about 1.15x reltol 1e-3's; its psrr_db (89.54-96.92) sits 2.4-8.3 dB from that floor, so it bounds PSRR and
  does not measure it. method gear (nominal, no mismatch): floor 94.40 dB, PSRR 79.57 dB (14.8 dB above the
  floor). Both by `signoff sim signoff/jurlo.toml psrr --corner tt` on copies of 02dfc9e; only tt was run.
- **A slip of the psrr attempts:** their first launch asked for `--samples 1`, which signoff refuses (0, or 2 or
  more); the log was read only ~20 minutes later. Fix: `--samples 2` (or 0 for the nominal run).
- **Bootstrapped switch (branch), turn-on and turn-off stress:** the bottom plate, released while the gate was
  still charging, dipped to -0.5 V (2.2-2.3 V across MK and MQP): a hold device on it gated by NOT(N1); the AVDD
  cascode of the gate pull-down saw 2.5 V when its bottom collapsed first: a second cascode gated by the top plate
  and a minimum MG2; a1_core's gates overshoot PHI by ~45 mV at ff (1.945 V across the local inverter): PHI
  through 10 kohm and an 8 fF MOS cap.
- **Carrier release (branch), two slips on the way:** the half-slope first half period left -19 mV (the leaks pull
  the rising differential back): a cross-connected leak pair until DN is released (-8 mV); the W 1 hold switch
  (~30 kohm at ss_cold) dropped 34 mV of the half drive: W 8 (-7 mV).
- **Bench slips:** a stress bench's source node `sn` clashed with `SN` (SPICE names ignore case) and swung CH_vir's
  inputs by 0.8 V: renamed. power.sp, idle.sp and seq_rst.sp read a1_core's inner nodes by their extracted names,
  so with `--schematic` lv_v and chin_boot_ratio cannot be measured (not fixed).

## Fourth cut of issue 6 (not landed; main keeps the second cut's circuits)
The fourth cut (the D10 reset fixes, the replica latch, the psrr bench at reltol 3e-4; commits f5dc0b2 and
754229a, reverted) ran `.ci/run` on a clean clone of 754229a: psrr at tt, ss_cold, ss_hot and ff_cold gave PSRR
79.8-93.5 dB on floors of 88.45-109.2 dB (only ff_cold's two samples and tt sample 1 sit more than 10 dB above
their floors; the rest bound PSRR), every one of those eight operating points from ngspice's transient fallback;
power, seq_pvdd and seq_rst ran, and seq_avdd at ss_cold and ff_hot read 42.5 and 77.1 mV; but seq_avdd at tt
sat in the transient-fallback operating point for 48 minutes and had not left it when the run was stopped (the
bench's limit is 60 minutes for the whole run), so the cut was taken back. Its figures below are from that CI
run and from `signoff sim` runs on copies of the tree. Cause of the slow fallback not shown; whether it is the
A2 CMFB failure below is not shown either.
- **Process slip: the third cut's branch was lost.** The work of the third cut sat on a local branch
  (wip/third-cut) that was never merged; the environment was restarted between sessions and only main and
  uncommitted changes were kept, so every cell and bench of that branch was gone. Its design notes (the section
  above) survived because they had been committed to main. Fix: unlanded work stays in main's working tree (or is
  committed to main), never on a side branch; this cut redid the comparator, the D10 reset states and the replica
  lane from those notes.
- **D10, the two undefined reset states (redone).** (1) fb_chopper's UVLO held both replica lanes' shifters low
  while EN = 0, so CHOPLV = CHOPLVB = 0 and A1's sink chopper was off; (2) A1's CM control at VBNR with O1 tied
  to VCM dragged VCM to 1.817 V in reset at ff_cold (bias divider 0.95 V). Fix: the replica lanes have their own
  UVLO on AVDD alone (they follow phi = 0, phi-bar = 1 while EN = 0); a1_cmfb ties VCTRL to O1 in reset (sinks
  diode-connected on O1's CM) and a1_core's four O1-to-VCM switches are gone (layout/a1_core.tcl too; a1.toml
  SIGNOFF PASS). VCM reads 0.955 V and O1 0.78 V in reset at ff_cold, from a transient-fallback operating
  point. With it the AVDD dropout's output average fell to 42.5 mV at ss_cold (179.8 mV before) and 77.1 mV at
  ff_hot (`signoff sim signoff/jurlo.toml seq_avdd` on a copy of the tree, and the CI run above), under the
  100 mV limit at those two corners; tt did not finish. The RST_N phases at ss_cold still read 172.2-879.7 mV
  and CH_in's first-chop ratio 0.874-0.875 (`signoff sim signoff/jurlo.toml seq_rst --corner ss_cold`, phases
  0.05 and 0.3).
- **D10, what still fails.** With both states fixed the operating point still comes from the transient fallback
  at 8 of 10 corner/sample points of a copy of the psrr deck run to its operating point. Narrowed on ff_cold
  sample 1 (A1's schematic) by replacing one block at a time: stubbing the logic, the bridge, fb_chopper, the
  carrier or the comparator leaves the fallback; an ideal A2 OTA (behavioural) gives a dynamic-gmin operating
  point; within A2, replacing the CMFB amplifier (MC1/MC2 with their diodes) by a fixed NCM or by a behavioural
  CMFB gives a gmin-stepping operating point; shorting A2's outputs and its stage-1 nodes in reset does not. A2
  alone (O1 and VCM from sources, nominal, no mismatch) falls back at ff_cold and needs gmin stepping at the other
  corners but tt, with vntol 1e-4 (not kept: a looser tolerance is not a fix) it converges. Nodesets of all 401
  nodes from the fallback's solution, more gmin or source steps, itl1 2000, pivtol and the sparse solver did not
  help. Cause inside A2's CMFB amplifier not shown; dc-state stays open.
- **cmp_duty_err (redone, not landed).** Cause: the inverter after the comparator's mirror node OA tripped at
  its own fixed threshold; OA's gain from the input is only ~9, so with the tail in triode at ss_cold the trip
  sat ~3 mV off and the -95 % pulses were lost. Fix tried: a third stage, a half-size copy of the mirror's output
  branch (stages 2 and 3 built from the same fingers), so the inverter trips where OA equals the mirror's own
  gate: cmp_duty_err 0.138 / 0.753 / 0.429 % at tt / ss_cold / ff_cold (`signoff sim signoff/jurlo.toml cmp_duty
  --corner C` on a copy of the tree), input offset within +-0.6 mV at five corners on a block bench. A first cut
  with plain half-width devices fell in other model bins and balanced 0.3-0.4 V off (2.5-3.4 mV of offset).
  Not landed: in the whole circuit (a copy of the psrr deck run to its operating point, tt sample 1) the
  transient fallback with the new comparator did not end within 25 minutes, where with the old one it ended in
  about 2 minutes (the same files otherwise); alone, at a balanced input, the new comparator neither oscillates
  nor needs the fallback. Cause not shown; cells/comparator.spice stays the second cut's.
- **skew_asym.** Cause: CH_vir's turn-on came from the outgoing replica lane's break edge and its turn-off from
  the incoming lane's make edge through the slow rising edge of the g5 inverter on AVDD, so CH_vir's switches
  overlapped 0.4-0.55 ns and the bench's S-current crossing fell anywhere inside that overlap; D12's
  standard-threshold bootstrap pfets delayed the turn-on by 0.13 ns and pushed every skew the same way. Fix: each
  replica lane ends at its make edge, and a NAND latch makes both CHOPLV edges from it (both chop directions
  through the same cells and edge polarities), with tapered line drivers. A smaller RC copy gave less asymmetry
  but broke the context of the replica fault's patch, so it was not kept.
- **stress_g5_vgs_power (redone, not landed).** Cause: the bridge's gate drivers swung the full PVDD rail, and a high-side
  pfet carrying reverse current saw PVDD + I*Ron (5.75 V at ff_hot). Fix: the power gates swing between
  VGL ~ PVDD/24 and VGH ~ 23/24 PVDD: each last driver stage reaches its gate through a cascode (fast part of the
  edge) and a small hold device then takes the gate to VGL or VGH; one 1:22:1 divider of 3 kohm units with 10 pF
  on each rail, switched off by the UVLO while EN = 0 (76 uA at 5.5 V running, none in reset; the third cut's
  divider drew ~0.58 mA in reset). Two slips on the way: the low-side cascode with its body at PGND (4 V of
  source-body bias) left GN 1.5 V short of PVDD and its hold charge pulled VGH 0.3 V low (GN 4.1 V at ss_hot,
  -0.6 points of efficiency): body tied to GN (its own p-well in deep n-well) and the divider from 1:14:1 of
  5 kohm to 1:22:1 of 3 kohm; hb_tran's new stress loop read `v(xhb.$leg.GN)` as a variable `leg.gn`: node lists
  indexed in a foreach, as power.sp does. The row's figure is a maximum over the whole run, reset included,
  where a low-side gate rests at PVDD (5.5 V at ff); in operation the largest is 5.376 V at ff_hot (a copy of
  the power deck windowed after 5 us). Power runs on a copy of the tree with the other cells at the second
  cut: stress_g5_vgs_power 5.523 / 5.528 / 4.527 / 5.028 V at ff_hot / ff_cold / ss_hot / tt, efficiency
  85.7 / 88.3 / 83.8 / 86.3 %, gain 12.126-12.208 dB, no transient fallback. Not landed: in the whole-circuit
  psrr runs with this cut's other cells (ff_cold sample 1, ss_cold sample 2) the operating point went to the
  transient fallback (review D10) and that failed: "timestep too small" at the low-side hold pfet's body node
  (xhb.xln.xhh). Cause not shown; cells/hbridge.spice stays the second cut's.
- **psrr_floor, attempt 2 at a second corner.** reltol 3e-4 at ss_cold: floor 85.41 / 101.38 dB (samples 1 / 2),
  psrr_db 89.81 / 91.88 dB, 2550 s of wall time for the two runs side by side (`signoff sim signoff/jurlo.toml
  psrr --corner ss_cold` on a copy of the tree with the second cut's cells; both operating points without the
  transient fallback): sample 1 still misses 89 dB, and both PSRR figures sit within 10 dB of their floors, so
  they bound PSRR.

## Issue 7: the model, the logic's bench and flow

- **The model's loop latched at its first run.** The bridge output sat at +4.6 V differential from the first
  microseconds. Cause: the comparator decided on the wrong sign for the loop's two inverting integrators, so the
  feedback was positive. Fix: the decision's sign set for negative feedback. It was set again when CH_fb's states
  were wired as the cell wires them (below).
- **Model records averaged over 8 steps read 16 dB worse PSRR.** One row per 8 steps gave 83.8 dB where 1, 2 and 4
  steps gave 100.3-100.4 dB, on the same run (guessed parameters, no mismatch, 20 kHz ripple). Cause: each row is a
  block average stamped at the block's middle, and measure.py reads the record as straight lines between points.
  At every PWM edge the block's first moment is lost, and over the window these errors add up in the 20 kHz bin.
  Fix: 2 steps a row for the 20 kHz and 217 Hz records and THD+N. The curves' low tones use more steps a row
  (up to 64 at 20 Hz), since the error falls with the tone's frequency.
- **CH_fb's two states were swapped in the model.** tools/model_params.py found it while naming the switches from
  the cells. cells/fb_chopper.spice connects OUTN to FBP while CHOP = 0 (its straight state, with CH_in straight),
  but model/a1_core.sv had OUTP there. The loop still worked, with the comparator's sign to match, but each
  switch's drawn offset then acted in the other chop phase. Fix: CH_fb wired as the cell; the comparator decides on
  O2 - TRI.
- **The bridge legs' dead time sat around the wrong delay.** model/bridge_leg.sv placed the dead time at
  td +- dead/2, with td the PWM-to-output delay. On a hard-switched edge, td already ends with the dead time
  (6.3 ns rising at tt against 1.2 ns falling, hbridge.sp). Fix: each direction's gate timing from the block
  (hb_toff_r/f, hb_ton_r/f: a device off, then the other on); the output in between is set by the coil's
  current.
- **The reset test saw CHOP go X with DIV20 floating** (unknown_outputs = 8, benches/logic/tb_reset.sv). Cause: an
  X on DIV20 reached the mode register at the second wrap; `cnt == last` was then never true, and CHOP went X at
  count 10. Fix: a pull-down on the DIV20 pin (cells/jurlo.spice, last in the cell so that no other device's
  mismatch draw moves). The RTL reads the pin as `DIV20 === 1'b1`, which is how the pull-down reads a floating
  pin; synthesis maps it as an ordinary equality.
- **measure.py's tone integral lost digits on short segments.** On the synthetic PSRR records it was off by up to
  9.5e-10 V; on 100 ps edge segments the old per-segment form cancelled large terms. Fix: the segment integral in
  a form that keeps its digits, shared with THD+N (under 1e-14 V against a long-double reference). psrr_60db's
  out_tone_v moved from 9.99781e-05 to 9.99786e-05; real records move by ~1e-4 dB.
- **tools/datasheet.py refused the first full run's values.** A row with statistic = "mean" (psrr_20k_tt,
  psrr_20k_model_tt, the probe rows) stands in signoff's values.csv as its mean alone, at `tt, mean of 2
  samples`; the generator expected one line per sample, as its fixture had them. Fix: it reads that form as the
  mean of N samples, covering each sample the row asks for (tests/test_datasheet.py).
- **The model's idle records are not periodic at ff_cold (open).** In runs S7 and S8 the model's PSRR records at
  ff_cold have floors (the 2f and 3f bins) as high as their tones: 20 kHz 48.8 dB on a floor of 46.4 dB, 217 Hz
  87.2 on 87.2 dB, DIV20 69.3 on 67.6 dB. ff_hot (20 kHz: 87.9 on 74.2 dB) and ss_cold (108.6 on 108.7 dB) sit on
  their floors too. At tt and ss_hot the floors are 105-157 dB. These figures bound PSRR; they do not measure it.
  The 0.5 W records at ff_cold are clean (THD+N -89.9 dB). Cause not shown: an idle pattern of the model's loop
  that does not repeat within the window, at the corner with the most loop gain, is the first suspect. Not
  fixed in this issue.
- **The parameter bench refused an operating point that true gmin stepping had found.** At ss_hot, mismatch draw
  1, benches/model/a1_noise.sp's operating point failed dynamic gmin stepping and then converged by true gmin
  stepping. tools/model_params.py read the "failed" warning as a void run, so the model bench exited non-zero.
  Fix: a stepping failure followed by a completed stepping of the same operating point is accepted. A point that
  no stepping finds, or that needs the transient fallback, still voids the run
  (tests/test_model_params.py).

## Issue 12: the power-up start and the fourth cut's cells
- **D10 seen again from power-up (second cut).** The first power-up runs of the second cut's cells (the psrr deck
  cut to 6 us, ss_cold and ff_hot, both samples; RST_N at 3.45 us) reached a plain operating point by dynamic gmin
  stepping, and showed the two reset states that review D10 names: VCM at 1.62-1.78 V in reset and CHOPLV =
  CHOPLVB = 0. Fix: the fourth cut's cells (docs/unlanded/fourth-cut.patch: the replica lanes' own AVDD UVLO,
  A1's CM control tied to O1 in reset), which the power-up start lets land (docs/design.md, review E3).
- **RST_N released before the bias had settled.** The first release, 1.25 CLK periods after CLK's start (3.45 us,
  as in the review's E3 trial), came while VCM was 0.72 of 0.85 V at ss_cold (P0). Cause: VCM settles slowest of
  the bias outputs, over ~7 us from the ramp's start. Fix: RST_N released at 16.25 CLK periods (7.74 us), VCM then
  within 0.5 % at ss_cold, tt and ff_hot; the records still start at 25 us.
- **Bench slip: the latch prints named the UVLO's inner node** (xdut.xhb.xuv.run); RUN is a net of hbridge and
  fb_chopper (xdut.xhb.run, xdut.xfbc.run), and ngspice's failed `save` voided the cut runs. Fixed in psrr.sp.
- **Tool slip: tools/runtime.py's first runs stopped at "Fatal: Dsub = -0.197 is negative"** in one of A2's
  mismatch-drawn devices. Cause: it ran the sign-off's run.sp without signoff's ngspice start-up file (which sets
  ngbehavior=hsa and the other options of the sign-off's runs). Fix: runtime.py takes the run's spice folder and
  points SPICE_USERINIT_DIR at it.
- **Tried: a tighter reltol for the record window only.** A `.control` `stop when time > 5u`, `option reltol=1e-6`,
  `delete all`, `resume` on a test RC circuit gave 90 timepoints, the same as without the option (958 with reltol
  1e-6 from the start): ngspice does not take a changed reltol into a running transient, so the settling cannot
  run at reltol 1e-3 and the record at 1e-4 in one run.
- **The model bench stopped at the fourth cut's comparator.** benches/model/comparator.sp ramps the comparator's
  input to find its trip points; at tt, mismatch draw 1, PWM never rose within the ramp's +-80 mV, so
  model_params exited and every model row went unmeasured (found on a helper's copy; reproduced by `signoff sim` of
  the model bench at tt). Cause: that draw's input offset is +76.8 mV, and the upper trip point (offset plus half the
  8.7 mV hysteresis) lay past +80 mV. Fix: the ramp spans +-250 mV. Open, a design finding: the comparator's
  offset with the kit's mismatch reaches 76.8 mV (draw 2: -13.6 mV; the second cut's comparator read 55.7-61.4 mV at
  one draw in the model bench runs of issue 7), likely its 1.5/0.15 lvt pair (not shown); inside the loop it acts as a
  carrier mean of that size, 15 % of the carrier's peak in modulation range. Not changed in this issue.
- **seq_rst_out_avg and chin_boot_first: the carrier's synchronised release.** Cause (shown on the carrier block
  in the third cut): RST_N opened C_t's shorts at any CLK phase, so the loop started on a carrier mean of up to
  0.26 V. Fix: chop_clock synchronises RST_N through two CLK flops; the second, TREL, releases the carrier on a
  rising CLK edge (its bottom peak), EN rises 3 CLK periods later and CHOP's first edge 1 period after EN; the
  carrier runs a half-slope first half period (DP drives alone, DN held at VCM until CLK's next fall). In the
  flow RST_N is now a false path into the synchroniser only; TREL's reset of the other flops is timed. Slips on
  the way (carrier_start block bench, helper run): the virtual grounds' common mode rose ~0.25 V while DN was
  held and pushed the OTA pair toward triode: a 2 R_t sink from each virtual ground while DN is held; an
  R_leak-sized cross pair left -21 mV of start mean (the OTA's finite gain): 420 squares, set at tt; a bench of
  five carriers on one VCM read 3-5 mV high: each its own bias cell; seq_rst ended before the second chop once EN
  came later: the run is longer. Carrier start mean over the first period: -3.5 to +6.5 mV at the five corners,
  about 2 mV more per ns of late TREL.
- **stress_lv_power, stress_lv_idle: the bootstrapped switch's turn-on and turn-off stress (redone from the third
  cut's notes; taken back after S9, see the PSRR entry below).** Cause: a floating bottom plate dipped to -0.5 V; the gate pull-down's AVDD cascode carried
  2.5 V at turn-off; PHI overshot AVDD by ~45 mV at the local inverter. Fix (cells/a1_bsw.spice, drawn in
  a1_core): MBH holds the bottom plate, gated by H = NOT(N1); MGT (gated by the top plate) cascodes MG1 and MG2;
  PHI reaches the switch through 10 kohm and an 8 fF MOS cap. Slips on the way (helper runs): standard-threshold
  MGT and hold nfet left N1 stalled at ~0.75 V and X pulled down ~0.8 V through MB2: both lvt; a long pfet in
  the hold inverter put H 70 mV above AVDD and a weak pull-up let it fall 60 mV under AGND: a short pfet.
  Figures: 1.717-1.927 V on benches/blk/bsw_stress.sp at the five corners, 1.841 V idle at tt and 1.938 V at
  0.5 W at ff_hot (whole circuit); CH_vir's on-resistance 235.5 ohm at ss_hot (228.6 before), skew 0.295-0.715
  ns. The extracted PHF wire makes the filter ~0.4 ns (0.1 ns on the schematic). An nfet_01v8 with 3 um fingers
  at ff, 85 C stops ngspice (u0 not positive), so that width is avoided.
- **chop_regular_psrr counted the power-up.** In S9 every psrr run read chop_irregular = 2: CHOPLV pulses once,
  0.23 us wide, as AVDD passes ~0.95 V during the ramp (1.11-1.34 us at ss_cold sample 1), before the replica's
  UVLO holds it, and the next edge is the first chop after the release; the row counted every half-period of the
  whole record, which began with the chopper running when the runs started from their operating point. Fix:
  tools/measure.py chopgap --from counts the half-periods from the first chop transition after RST_N's release
  (7.74 us): 10.493-10.507 CLK periods, chop_irregular = 0 on the same record (tests: chop_powerup_glitch.dat).
  The pulse itself is in reset (EN = 0, the integrators held) and is listed in docs/design.md's latch table.
- **PSRR at ss_cold fell to 67 dB with this issue's cells (S9), below the locked 70 dB.** The psrr run of
  ss_cold sample 1 was rerun from S9's own run folder with one block swapped back (runs V1-V3, ngspice on copies
  of that folder with S9's start-up file): the second cut's bridge 65.75 dB (V1), the second cut's comparator 65.85
  dB (V2), the a1_core extraction from before the switch fix 89.43 dB on a floor of 90.55 dB (V3, a bound). So the switch fix of a1_bsw (above) caused
  it; cause inside the switch not shown. Fix: a1_bsw and a1_core's layout are back to the fourth cut's
  (docs/unlanded/bsw-stress.patch keeps the fix); stress_lv_power and stress_lv_idle are listed again.
- **Process slip: a pending row left under a met figure.** S9 failed "nothing fails under the pending row
  stress_lv_power": the row was kept because only ff_hot had been run with the switch fix, and all five corners
  met. Fix: the row now stands only because the fix is taken back (2.17-2.19 V, PW4); pending rows follow runs,
  not expectations, and a row that a whole-corner run may meet is checked before CI.
- **stress_lv, third attempt: the bottom plate driven to VIN early (not kept).** Runs B1 and B2: benches/blk/
  bsw_stress.sp from docs/unlanded/bsw-stress.patch, nominal, at ss_cold and ff_hot, once with each a1_bsw, every
  inner node written out and each device's gate-drain, gate-source and drain-source voltage read from it. B1, the
  cell as it stands: 2.066 V at ff_hot (MG1's drain to source at turn-off; MK 2.01 V, MQP 2.02 V at turn-on),
  CH_vir on in 2.3-3.1 ns (95 % of its drive) at ss_cold. B1, attempt 2's cell: CH_vir on in 4.6-6.1 ns at
  ss_cold, longer as X rises, and 45 mV less drive: the hold MBH is released through N1, which reaches only
  ~0.8 V there, and while it holds, MB2 draws from X into AGND. That is the suspect for attempt 2's PSRR loss at
  ss_cold; it was not shown in the whole circuit. B2, attempt 3 (docs/unlanded/bsw-attempt3.patch): MBI drives B
  to VIN from PHI delayed by two inverters, and MGT (gate T) cascodes the gate pull-down. Worst 1.977 V at ff_hot
  (MGT's gate to source at turn-off), and CH_vir's turn-on at ss_cold 5.1 ns with 64 mV less drive: B rises
  before G, the top plate rises past AVDD while MC's gate is still low, and MC returns its charge to AVDD. With
  MBI gated by PHI itself it is worse (2.31 V, 20.8 ns). Not kept; both rows stay listed with three attempts.
  The lesson for a fourth: B may follow VIN only once G is up, so the dip must be held from AGND by a hold whose
  release does not wait on a threshold at ss_cold, or made smaller at its source (the gate charge MT takes from T).
- **probe_draw_gap_ohm: the psrr bench echoed the probe to six digits.** S9 read a gap of 0.0023 ohm (limit 0.001)
  between the psrr runs and the model's mismatch deck. Cause: ngspice's echo prints six significant digits
  (2937.65, a step of 0.01 ohm) and the model's print seven. Fix: both decks print it with numdgt 12 (the psrr
  deck after its wrdata, so psrr.dat is written as before).
- **psrr_floor, the 5 ns step cap at reltol 3e-4 (run F5, not kept).** RT2 had shown it at tt sample 1 on the
  circuit before the carrier's synchronised release: floor 102.6 dB in 29.3 minutes of CPU. On the circuit as it
  stands (`signoff sim signoff/jurlo.toml psrr`, the deck of commit 1aaa8c8, eight runs side by side with others on
  8 cores) the floors read 92.4 / 82.8 dB at tt, 82.1 / 82.6 at ss_cold and 84.5 / 81.2 at ss_hot (samples 1 / 2),
  and PSRR 87.4 / 81.4, 86.3 / 81.6 and 93.4 / 79.0 dB: all within 10 dB of their floor, bounds. Each run took
  97-105 minutes of wall time with 10-12 processes on the 8 cores (its CPU was not read; shared evenly, about 70-76
  minutes), against 95-110 minutes with 8 processes for the 1 ns cap in S10: perhaps a third less CPU, at the
  floor's cost. The ff runs were stopped. Cause not analysed; the bench is back at the 1 ns cap. Lesson: a step setting chosen at one corner on one circuit
  does not carry to the others.
- **CI on commit 6918fe7 did not end within its 7200 s (stop 15).** Cause: the content is S10's (ten 75 us psrr
  runs at reltol 3e-4, five power runs, idle, twelve sequencing runs, the model and its fault reruns), an estimated
  780 minutes of CPU on the faster of this workplace's 8-core machines (from BY1's runs at tt and S11), and CI ran it on a machine about 2.75x slower
  a core (the A1 sign-off's DRC took 33 s there against 12 s here; runs T1 and H1 give 2.5x for the same deck,
  docs/runtime.md). On such a machine the content would need about 240 minutes on 8 cores (an estimate, not run). Fix, in part: ngspice's
  bypass in the power, idle and sequencing benches (0.42-0.93x their CPU, figures within 0.5 %; runs BY1, BY2);
  not in the psrr bench, where it lowered the floor to 75.8 dB. That is not enough for the slower machine, nor
  for 2 cores: what is left is a circuit change (fewer devices in the drivers and replicas) or a cheaper psrr
  record (docs/runtime.md).
