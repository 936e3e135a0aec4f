# Design notes: where the first cut departs from the plan, and why

The plan is the project's architecture (blocks, ports, budgets, rows). The first cut follows it block for block,
with the ports it gives; these are the places where it does something else or more.

- **C1 is reset differentially, not shorted per side (a1_core).** While EN = 0, O1P-O1N and S_P-S_N are joined, O1
  is tied to VCM and the CMFB's control to its reference. A per-side short (S to O1) forced O1 to X's common mode
  (1.22-1.53 V), and after EN rose A1 sat about 3 us with its PMOS cascodes in triode. The differential short
  keeps the review's intent (R12): no differential charge, so no wind-up on A1's offset, and no step at release.
- **a1_core gates its chopper clocks with EN.** A bootstrapped switch has no DC operating point: one that is on from
  t = 0 is never bootstrapped. While EN = 0 the straight switch sets are held on unbootstrapped and the crossed sets
  off; the rise of EN is then a real turn-on. The gating adds 75-78 ps at turn-on and 47-59 ps at turn-off, the
  two chop directions within 3 ps of each other.
- **fb_chopper holds the straight state while EN = 0** (CHOP = 0, CHOPLV = 0, CHOPLVB = 1) rather than all switches
  off, since a bootstrapped switch with both its clocks low has a floating gate; with AVDD absent its UVLO turns
  every CH_fb gate off.
- **1 kohm sense-line resistors at fb_chopper's inputs.** In the dead time an output sits a body-diode drop past a
  rail; tied straight to the bridge outputs, the CH_fb switches' own junctions were forward-biased hard and the
  whole-circuit transient stopped (docs/failures.md). The resistors add 1 % to R_FB (+0.09 dB of gain, inside the
  12.0 +- 0.25 dB design target). They sit on the output side of CH_fb, so their mismatch is an R_FB mismatch
  that the chopping does not remove, budgeted like CH_fb's (<= 3.5 ohm): each is three large units in parallel
  (sigma 0.92 ohm between sides). The gate stress of review R13 is handled by the reduced-swing drive below.
- **The carrier has a leak resistor across each C_t** (the second review's case 1): the fully differential CMFB
  holds only the common mode, so the differential mean is held by R_leak = 780 kohm (tau 3 us). The leak
  multiplies any static error at the virtual grounds by (1 + R_leak/R_t) = 8.3: with the kit's mismatch the mean
  sits at 21-32 mV (run S2), a static offset that the loop takes as a comparator offset. A carrier with its OTA
  chopped at the CLK edges and 4x R_t drivers took that to 7-11 mV in the whole circuit but broke the loops
  bench's .ac (docs/failures.md). A CLK duty error moves the mean too (about 19 mV per 0.1 % of duty); see the
  second cut's notes below.
- **The comparator's passive sums load the carrier and A2** (2 x 100 kohm a side). The carrier's single-stage OTA
  gives its outputs about 12 kohm at the signal's frequencies, so its differential mean moves by about -0.12 x
  (O2P - O2N) at full modulation (seen in the first whole-circuit power run). It acts as a slightly higher
  modulator gain and eats into the top of the modulation range. A stiffer carrier OTA or larger sums is later
  work.
- **Shared PVDD-domain gates are cells of their own** (cells/hv_*.spice: inverter, NAND, NOR, level shifter, UVLO and
  the two AVDD gates that feed the shifters), used by both hbridge and fb_chopper. signoff requires every subcircuit
  a cell uses to be in that cell's file or to be a listed cell.
- **Dead time is 4.3-5.0 ns** against the plan's 5-10 ns: the gates swing in about 0.5 ns, so the body diode
  conducts for nearly the whole dead time, and the plan's diode-conduction bound (<= 5 ns) binds first. Both hold
  together only with slower gate edges, which cost efficiency in the one attempt made (docs/failures.md).
- **A1's gain in place is 42 dB** (74 dB open loop, loaded by A2's 100 kohm R2; `make blocks`, commit ee5cded). The
  loop still has 41.7 dB at 20 kHz and 83 dB at 1 kHz at tt (benches/loops.sp, run S2 of README.md); A1's virtual ground is looser than planned (integrator
  about 6 % slow). A larger R2, more gm or a second stage in A1 are the options for the next issue.
- **The t_pwm replica in fb_chopper is about 13.5 ns;** the loops bench measures the comparator-to-bridge delay at
  5.8 (ff_cold) to 13.0 ns (ss_cold), 8.4 ns at tt (run S2). At tt the chops land about 5 ns after the output
  pulse centres, at the edge of the plan's +-5 ns; the benches' least chop-to-edge distance (20.7 ns at 0.5 W,
  85 ns idle, over the corners, run S2) shows the margin that is left.
- **One mismatch sample's operating point at ff_cold needs ngspice's transient op:** dynamic and true gmin stepping
  and source stepping fail, and ngspice's transient operating point then succeeds ("Transient op finished
  successfully"). The run's chop and figures are regular; why the plain operating point fails is still open.

## Second cut (issue 6): corners, mismatch, the drawn A1

Runs named here are those of docs/review.md (S3, H, A1).

- **A1 is drawn** (layout/a1_core.tcl, one Magic script: a device table from the schematic, rows, one metal3 track a
  net over each row and metal4 columns for nets that span rows; R_IN and R_FB as one common-centroid row of 20 units
  with a dummy at each end, the input pair ABBA, each chopper's switch pair mirrored, C1 as 16 + 16 MIM units of
  24.9 um in a 4 x 8 checkerboard). signoff/a1.toml: DRC clean, LVS match (217 devices, 14 ports), 6.8 pF of
  extracted capacitance, a1_gain_20k 11.44-11.79 dB at five corners (run A1); every whole-circuit bench simulates
  the extracted a1_core. The largest extracted loads: S_P/S_N about 1.29 pF each (0.96 pF of it fringe to O1 at
  the MIM edges, in parallel with C1, +4.7 %), O1 about 1.48 pF. A psrr run with A1 extracted takes about 1.6 times
  the CPU of the schematic one (35.0 against 21.3 minutes at tt, H).
- **The error budget** (tools/budget.py) follows the plan's terms. Its block rows read, over five corners and two
  samples (H, commit f1e663d): the CH_fb path's mismatch after chopping 0.78-1.13 ohm (limit 3.51), CH_in's
  0.02-0.79 ohm (limit 1.97), A1's chopped CMRR 102.0-112.8 dB (limit 83.98). Its largest term was A1's CMRR
  (81.3 dB at ss_cold before the sink chopper: docs/failures.md), so that is where the stretch was aimed: with the
  sink chopper every block term is past 90 dB and the budget's sum sits on the skew and floor terms. S3's
  rows, put through `tools/budget.py table` (a values file assembled from S3's run folders, since its CI run was
  stopped: psrr from measure.py on the four corners' records, the rest from its signoff sim runs), give per
  corner and sample a linear sum of 72.7-83.8 dB and an RSS of 74.7-88.2 dB, against whole-circuit figures of
  75.3-101.2 dB. The largest terms are now the record's floor (74.9-92.9 dB) and the chop-skew asymmetry
  (83.5-92.3 dB, nominal circuit); the switch and CMRR terms are all past 99 dB. Where the whole-circuit figure sits
  on its floor (ss_cold sample 1: 75.3 dB, RSS 75.3) the two agree because both are the floor; where it reads
  above the RSS (ss_cold and ss_hot sample 2: 94.6 and 101.2 dB) the floor and skew terms are overstated for that
  record: the floor is the neighbouring bins' (an upper bound), and the skew term takes the nominal circuit's
  asymmetry with its sign unknown, while the sample's own may partly cancel.
- **The record's floor (D9)** is the solver's: ngspice's default reltol (1e-3) leaves ~10 ps of PWM edge placement
  that does not repeat from one chop period to the next, mostly in the carrier periods after each chop; with the
  kit's mismatch it fills the 20-60 kHz bins with 4-8 uV (82-88 dB against the ripple). reltol 1e-4 takes it to
  0.14-0.24 uV (113 dB) on the same records, at about twice the run time (a nominal pair run side by side: 18
  against 41 minutes). CI already runs about 30 whole-circuit records with A1 extracted, so the psrr bench keeps
  the default and psrr_floor stays listed: the options are reltol 1e-4 in the psrr deck alone (about +10 runs'
  worth of CI time), or the model carrying the long, clean records (the next issue).
- **A1's sink chopper.** A fourth chopper swaps A1's NMOS sinks between the outputs, with the same CHOP as the
  others, so that their mismatch, through which the CMFB carries C1's common-mode current, lands at the chop rate.
  The sinks' static mismatch current is now part of the chop-rate residue that the pair's offset already made.
- **fb_chopper** drives CH_fb from reduced rails, VGH = PVDD - VGL = 9/11 PVDD (a res_high_po divider with MIM
  decoupling), and its switches are 13/36 um so their on-resistance stays where it was; the replica lane's dummy
  loads and reading inverter follow. The 20 pF sense caps add a 20 ns RC to the feedback (about 3 deg at 400 kHz,
  which the transient loop gain includes and the stand-in does not) and ~2.2 mW of idle power with the divider.
  Open: the sense caps see PVDD + 0.2 V against the MIM's 5.0 V ("MiM capacitors" in the kit's Device Details);
  a series pair with its middle at PVDD/2 is the next step. The bridge's dead-time caps see up to PVDD too.
- **A1's gain in place (D7)** limits no row: loop gain 95.6-98.6 dB at 217 Hz, 82.2-84.5 dB at 1 kHz, 39.2-44.6 dB
  at 20 kHz; the virtual-ground residue at 20 kHz and 0.5 W is 1.24 mV at tt and 1.68 mV at ff_cold (H). The first
  integrator flattens below about 0.6 kHz (A1's finite gain with C1), about 9 dB of loop gain at 217 Hz.
- **The carrier's mean (D8)** costs modulation range one-sidedly: at 16.5-36.2 mV (tt with mismatch, H) against the
  carrier's 0.36 V peak at ss_hot, the comparator reaches one side up to 10 % sooner, so of the 0.93 the blocks are
  sized for, about 0.83 is left on that side at ss_hot, still above the 0.76 that 0.5 W needs there (run S2).
- **CLK duty (D13).** The carrier turns a duty error into a differential mean of ~19 mV per 0.1 %. The coupling-cap
  carrier that removed that cost the whole circuit's PSRR, so the CLK pin accepts 50 +- 0.1 % duty (a mean of
  +-19 mV, 5 % of the carrier's peak at ss_hot); a duty-proof carrier stays open (signoff/pending: clk-duty).
- **The transient loop gain (D4)** is the one to trust: it reads 6-7 deg less margin than the stand-in (59.8 against
  66.6 deg at tt, 56.7 against 63.2 at ff_cold, H), which leaves out fb_chopper's sense RC (~3 deg) and the PWM's
  ripple and sampling phase; the loop gains agree within 1 dB at 410 kHz.

## The model, the logic's bench and flow (issue 7)

Runs named here are README.md's (M1, L1, E1, C1).

- **The model (model/) is a discrete-time state model with sub-step edges.** A step is a 200th of the CLK period
  (2.38 ns), so CLK's and CHOP's edges fall on step boundaries. Each block is a module that updates its state
  once a step from the others' values at the step's start. The integrators take their fast OTA pole implicitly,
  the load and the sense lines exactly. Crossings are placed inside their step: the comparator interpolates its
  input, and each bridge leg keeps a queue of gate events and weighs each state's voltage by its time in the
  step. The choppers work the same way, through their crossed share of the step. A 75 us record takes about
  0.1 s of CPU; a model bench run, with its block decks, about 3.5 minutes of CPU (M1).
- **What the model carries, and from where.** All of it comes from tools/model_params.py at the run's corner,
  apart from the bench constants (100 ohm sources, 50 mohm supply routing, 8 ohm + 44 uH) and the output swings,
  which are the plan's (A1 0.45 V and A2 0.25 V from the rails).
  - Resistors and switches: R_IN, R_FB and the sense resistors per side and CH_in's and CH_fb's switch offsets,
    drawn in psrr.sp's own netlist; CH_in's R(v) fit.
  - Amplifiers: A1's gain in place, unity-gain frequency, chopped CMRR and offset (chopped by its own choppers);
    A2's R2, C2, Rz, gain and unity-gain frequency.
  - Carrier and comparator: the carrier's peak, mean and leak time constant; the comparator's delay from its trip
    point, its hysteresis and its offset.
  - Bridge: each direction's gate timing (turn-off, then turn-on; the dead time between them), on-resistances
    and body-diode drop.
  - Chop timing: CHOP to CH_vir's commutation (lv_td), and CH_fb's skew for each chop direction.
  - Noise: the input-referred noise of the input network and A1, folded by A1's chopping (a1_en).
- **What it leaves out.** CH_fb's on-resistance is one value for both output rails, so the feedback network's
  own voltage dependence is not modelled. Each side's CH_vir resistance is neglected (it carries only C1's
  current). A1's CMRR is one figure at 20 kHz, used at every frequency. The comparator's delay does not depend on
  its overdrive. The output pads' 1 pF is left out.
- **Noise is an estimate**, and only the THD+N records include it. ngspice's devices make no noise in a transient,
  so the model adds a seeded white noise at its input, of density a1_en, from a .noise run of the input network
  and A1. The PSRR records run with it off, like the transistor records they are compared with.
- **The model's PSRR is not the transistors'.** At tt the model reads 95.9 / 93.1 dB (seeds 1 / 2). The
  transistors read 79.8 / 79.8 dB (run S3), within 10 dB of their records' floor, which is the
  solver's PWM edge placement (review D9). So the transistor figures bound PSRR, and the model does not carry
  that cause; the goal psrr_20k_model_gap_db stays listed until the floor is fixed (the power-up issue). The
  model's own floor (the 2f and 3f bins) is 112-157 dB at tt; at ff_cold its idle records are not periodic and
  its PSRR figures sit on their floor (docs/failures.md).
- **DIV20 has a pull-down at the pin** (~0.3 Mohm nfet, cells/jurlo.spice), so that the test pin reads 0 when
  left open. The reset test drives DIV20 to 0, 1, X and Z: without the pull-down, an open pin gave X on CHOP
  (docs/failures.md). The device is last in the cell, so the mismatch draws of every other device are unchanged.
- **The flow times CLK at 380 ns** (2.63 MHz, 25 % past 2.1 MHz), with 2 ns of setup uncertainty, CHOP and EN into
  1 pF within 10 ns of their CLK edge, and RST_N and DIV20 arriving 1-100 ns after CLK's rise. It uses the
  sky130hd Liberty at ss_100C_1v60 and ff_n40C_1v95 (CORNERS = slow fast) with a 5 % derate in the SDC
  (flow/chop_clock/). L1: routed with 0 violations, setup +4.315 ns, hold +0.104 ns.

## Power-up start and the fourth cut's cells (issue 12)

Runs named here, all on 2026-12-23 on this issue's working tree: P1 (a scratch copy of benches/psrr.sp cut to
12 us that saves the latch nodes, nominal, by `signoff sim` at ss_cold and ff_hot), P0 (the same cut to 16 us at
ss_cold, tt and ff_hot, RST_N released at 3.45 us), E3a/E3b (review E3's points, below), RT1 (tools/runtime.py:
the psrr deck at tt, sample 1, under five step settings; docs/runtime.md), PW4 (`signoff sim` of power at ff_cold
and ff_hot with the fourth cut's cells), SQ5 (`signoff sim` of seq_avdd and seq_rst at their corners, with the
carrier's synchronised release), MD5 (`signoff sim` of the model, logic and flow benches at tt) and S9, the
sign-off run of this issue (README.md).

- **Every whole-circuit bench starts from power-up** (benches/inc/board.sp): AVDD, PVDD and the input common
  mode ramp from 0 V over 2 us, CLK starts at 6 CLK periods, RST_N is released mid-phase at 16.25 CLK periods
  (7.74 us). The operating point at t = 0 is the unpowered circuit's, which ngspice solves directly or by dynamic
  gmin stepping; the records still start at 25 us, counted from t = 0. psrr, power, idle, psrr_div20 and loopgain
  include it; seq_rst includes it and sets its own release (16 + rstph CLK periods); seq_avdd keeps its own
  sources (AVDD drops out 9.4 us after the first release) and seq_pvdd its own (AVDD absent). idle's window moved
  to 25-45 us so that it, too, starts 25 us in.
- **Why 7.74 us.** VCM settles slowest of the bias outputs: in P0 it read 0.72 of 0.85 V at 3.4 us and 0.845 V at
  7 us at ss_cold (0.807 of 0.905 V at tt, 0.896 of 0.958 V at ff_hot at 3.4 us), while the bias currents are
  steady by 2 us. A release at 3.45 us (the first choice, E3's trial) started the loop on a VCM 0.13 V low.
- **Review E3 on the revised cells.** The fourth cut's cells (docs/unlanded/fourth-cut.patch, now in cells/) from
  power-up at the two points that stalled before: E3a, the psrr deck cut to 16 us at ss_cold, both samples:
  dynamic gmin stepping, then the transient ran through; E3b, seq_avdd at tt: dynamic gmin stepping, 24.9 us run
  through, out_avg 38.7 mV, ipvdd_pk 584 mA (both `signoff sim` on a copy of the tree, RST_N at 3.45 us). So the
  fourth cut lands with the power-up.

The state each latch and held node reaches from power-up, read 20 ns before RST_N's release (7.72 us) in P1, on
the fourth cut's cells before the carrier's synchronised release and the switch fix below (the psrr bench prints
the same nodes as pu_*_v figures at every corner and sample of the sign-off run):

| latch or node | ss_cold | ff_hot | set by |
|---|---|---|---|
| chop_clock's CHOP, EN, TREL | 0, 0, 0 | 0, 0, 0 | RST_N low (asynchronous reset; TREL is its synchronised release) |
| hbridge's UVLO RUN; both level shifters; OUTP, OUTN | 0; 0; 0 V | 0; 0; 0 V | EN = 0 opens the UVLO's pull-down; RUNB holds each shifter's output low; low sides on |
| fb_chopper's UVLO RUN; CH_fb's gates GA, GB | 0; 0 V | 0; 0 V | EN = 0; RUNB holds the lanes' shifters, so every CH_fb switch is off |
| replica lanes CHOPLV, CHOPLVB | 0, 1.7 V | 0, 1.9 V | their own AVDD UVLO: phi = 0, phi-bar = 1 while EN = 0 (D10 fix 1); CHOPLV pulses once, ~0.23 us, as AVDD passes ~0.95 V during the ramp (S9's psrr records), before the UVLO holds it |
| a1_core's PHA, PHB | 0, 1.7 V | 0, 1.9 V | EN = 0 through a1_core's gating gates |
| CH_in's crossed switches (PHB) gate | 0.75 V | 1.16 V | on and not bootstrapped while EN = 0 (review D6); the straight ones off |
| A1: O1 differential, common mode | 0, 0.78 V | 0, 0.81 V | O1's reset switch; the CM control tied to O1 in reset (D10 fix 2) |
| A2: O2 differential, common mode | 0, 0.845 V | 0, 0.956 V | EN = 0 shorts A2; its CMFB to VCM |
| carrier: TRIP - TRIN, common mode | 0, 0.843 V | 0, 0.964 V | TREL low shorts C_t (in P1 RST_N itself, before the synchronised release) |
| VCM (final value) | 0.846 (0.851) V | 0.959 (0.958) V | the bias cell's start-up, then the VCM buffer |
| comparator's PWM | 1 | 0 | not by reset: its own imbalance at zero input (A2 and the carrier both held); the bridge gates PWM with EN, so it reaches nothing until the carrier runs |

During the ramp, below ~1 V of AVDD (0.5 us at ss_cold: AVDD 0.43 V, PVDD 1.13 V), the UVLOs are not yet held and
both outputs float together at ~0.2 V (no differential); from 1 us every held node above is at its value.

- **The carrier's synchronised release (seq_rst_out_avg, chin_boot_first, rst-sync).** chop_clock passes RST_N
  through two CLK flops; the second, TREL, releases the carrier on a rising CLK edge (the carrier's bottom
  peak) and is the reset of chop_clock's other flops, so EN rises 3 CLK periods after TREL and CHOP's first edge
  1 period after EN. The carrier starts from its held mean with a half-slope first half period: DP drives alone
  while DN stays at VCM until CLK's next fall, a 2 R_t sink on each virtual ground holds their common mode
  meanwhile, and a cross-connected leak pair (420 squares, set at tt) gives back what the leak and the OTA's
  finite gain take from the ramp. benches/blk/carrier_start.sp: start mean -3.5 to +6.5 mV over the five corners
  (-450 mV if both drives started at once), about 2 mV per ns of late TREL. RST_N is a false path in the flow
  (flow/chop_clock/constraint.sdc); TREL's reset of the other flops is timed with them. In seq_rst at ss_cold
  (run SQ5) the output average is 36.1-36.3 mV at the RST_N phases and CH_in's first-chop ratio 1.00008.
- **The bootstrapped switch (stress_lv): built and taken back.** a1_bsw with a bottom-plate hold, a cascoded gate
  pull-down and a filtered PHI, drawn in a1_core, held every 1.8 V device at 1.742-1.944 V in S9's power runs,
  but cost the whole circuit's PSRR at ss_cold (67 dB; 89 dB with the previous extraction, run V3). It is kept as
  docs/unlanded/bsw-stress.patch and the rows stay listed (docs/failures.md).
- **The psrr bench runs at reltol 3e-4 (review D9, E4).** At tt, sample 1, from power-up with the fourth cut's
  cells (run RT1, `make runtime`'s settings), reltol 1e-3 gave PSRR 95.37 dB on a floor of 81.11 dB: the tone
  bin 14 dB under the floor bins, so no measurement; reltol 3e-4 gave 85.75 dB on a floor of 98.01 dB, a
  measurement 12.3 dB clear of its floor, for 1.41x the timepoints. The other settings and the CPU are in
  docs/runtime.md. Power, idle and the sequencing benches stay at 1e-3: their figures are not read against a
  floor.
  The 5 ns step cap at 3e-4, faster at tt on the earlier circuit (RT2), left floors of 81.2-92.4 dB at tt,
  ss_cold and ss_hot on this one (run F5, docs/failures.md), so the 1 ns cap stays.
