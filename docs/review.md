# Review table

Each finding of the design review of the plan (R1-R15) and each case of the second review (issue 4, cases 1-4),
the test or run that shows it handled at this stage, and what is still to come. "First cut" figures are at tt
(27 C, AVDD 1.8 V, PVDD 5.0 V). Runs named here:

- `make blocks` (the block benches of benches/blk/, logs in build/blk/), run on 2026-12-21 at commit ee5cded.
- `signoff sim signoff/jurlo.toml BENCH --corner tt`, run on 2026-12-21 (commits named per row).
- S2: `signoff run signoff/jurlo.toml` on a clean clone of commit c49ca7e, all four corners, two mismatch samples
  for the PSRR bench; README.md's table has its figures.
- M1: `signoff sim signoff/jurlo.toml model --corner tt` at commit facea30 (2026-12-23): the model with its
  parameters from the block decks at tt, nominal with mismatch drawn at seeds 1 and 2 by the bench, and at the
  samples 1 and 2.

## The design review (R1-R15)

| # | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | 1.8 V transmission gates dead near mid-rail | CH_in and CH_vir are bootstrapped NMOS switches (cells/a1_bsw.spice, constant Vgs = AVDD); A1's internal choppers lvt | benches/blk/a1_ron.sp, sweep 0.3-1.6 V (`make blocks`): CH_in 27.9-32.9 ohm over the whole sweep, 32.0 ohm max over 0.45-1.35 V; CH_vir 140.9-184.5 ohm, 179.7 max over 0.9-1.5 V; A1's folding-node chopper 200.7 ohm max; A1's gate chopper 1.89 kohm max (it carries no DC current). benches/blk/fbc_ron.sp (run by hand at commit 735f553, tt): the CH_fb path (the 1 kohm sense resistors + the g5v0d10v5 gate) 1171-1251 ohm over 0 to PVDD, the same for all four gates (no mismatch at tt: the mismatch of this path is a later issue's, with the error budget) | tt (B); at the corners (issue 6): rows ron_chin, ron_chin_delta, ron_chvir (benches/chop_ron.sp) and ron_chfb_rails, ron_chfb_mismatch (benches/chfb_ron.sp); CH_in 19-44 ohm with a 1.8-5.1 ohm change, CH_vir 87-245 ohm, the CH_fb path 947-1381 ohm at the rails (H); CH_in 31.4-38.0 and CH_vir 162.8-177.1 ohm at ss_cold and ff_hot after a1_bsw's fix (H) |
| R2 | a comparator with two summed pairs saturates | one lvt pair behind passive res_high_po sums (cells/comparator.spice) | benches/blk/comparator_duty.sp (`make blocks`): duty against DC differential input to +-95 % of the real carrier's peak, largest error 0.0047 (duty 0.029 at -0.95, 0.978 at +0.95) | tt (B); rows cmp_duty_err (+-95 %) and cmp_duty_err_93 (benches/cmp_duty.sp): 0.40 / 2.42 / 0.55 % at tt / ss_cold / ff_cold at +-95 %, 0.38 / 1.30 / 0.49 % within +-93 % (H); ss_cold at +-95 % unmet, listed |
| R3 | the 0.5 W modulation depth was understated | the power bench prints pout_w and mod_depth | S2: pout_w 0.494-0.500 W with 0.85 V peak in, mod_depth 0.62 (ff_cold) to 0.76 (ss_hot); a first run at tt with 0.93 V peak in gave 0.596 W (commit ee5cded), which set the input | shown at every corner |
| R4 | chops collide with output edges | fb_chopper delays CHOP by a replica of t_pwm before its level shifters (cells/fb_chopper.spice); project rows chop_edge_psrr and chop_edge_power (>= 5 ns) | psrr and power benches print chop_edge_min_ns (tools/measure.py chopgap); S2: 85.2-101.5 ns idle, 20.7-28.0 ns at 0.5 W | project rows in every sign-off run |
| R5 | CH_in's on-resistance change sets distortion outside the loop | bootstrapped CH_in, 30 um (cells/a1_chin.spice) | benches/blk/a1_gain_level.sp (`make blocks`): Ron 28.6 / 30.4 / 32.1 ohm at 0.45 / 0.9 / 1.35 V, change 3.5 ohm (<= 10), input network gain error 0.0005 %, HD3 -115 dB at 0.9 V peak differential | tt; the model's fit: tools/model_params.py fits CH_in's R(v) = r0 + r1 (v - 0.9) + r2 (v - 0.9)^2 over 0.45-1.35 V at every corner (benches/model/chin.sp; 30.12 ohm, 3.37 ohm/V, -0.68 ohm/V^2 at tt, run M1 in README.md), and the model's THD+N (row thdn_1k) carries it: -84.75 dB at tt (M1) |
| R6 | the PSRR budget missed a term and mis-added | terms as revised in architecture.md | tools/budget.py, tests/test_budget.py (CH_vir 796 kohm/dR, CH_fb 5 ohm -> 86.9 dB, the plan's 72.4 dB linear and 80.3 dB RSS); it writes the rows dr_chfb, dr_chin and a1_cmrr (signoff/inc/budget.toml) and prints its PSRR beside each whole-circuit psrr_20k (`make budget`, run by `make test`) | built |
| R7 | skew differing between chop directions leaks into the band | skew taken at commutation (currents), per direction; phi and phi-bar lanes built from the same cells; R_FB's RC in the replica | benches/skew.sp prints skew_ns and skew_asym_ns; project row skew_asym (<= 0.3 ns) | S2: skew_ns 0.51-0.95, skew_asym_ns 0.16-0.21 (0.26 at ss_cold with PVDD 5.6 V) |
| R8 | the 217 Hz stretch is capped by switch mismatch | | `tools/budget.py terms --freq 217` prints them (test_r8_*: ~81 dB with the 20 kHz sizing, >= 100 dB per switch term at 1.1 and 0.6 ohm); the model's psrr_217 row | budget built; the model's psrr_217 (100 kHz / 461 = 216.92 Hz, one tone period after 25 us, worst of two mismatch draws): 93.10 dB at tt (M1), under the 100 dB stretch, the switch terms as R8 foresaw; at ff_cold 87.20 dB on its record's floor (run S7: a bound, docs/failures.md) |
| R9 | loop numbers were nominal only | the carrier integrates CLK through res_high_po into MIM, the loop filter's device types (cells/carrier.spice) | benches/loops.sp: pm_mod_deg with K and t_pwm measured in the same run; S2: 63.5-67.8 deg, unity gain 359-423 kHz, loop gain 39.2-44.5 dB at 20 kHz, K 7.7-12.4 | the budget script over the corners is not built yet (error-budget) |
| R10 | the carrier starts wound up | carrier reset by RST_N; no slow servo; a res_high_po leak across each C_t (tau 3 us, see case 1); C1 and C2 shorted while EN = 0 | psrr bench prints tri_dmean_mv (the differential mean over the carrier period ending at 25 us); project row carrier_mean (<= 1 mV, with the psrr runs' mismatch). The ripple-off floor: the psrr deck with no ripple gave a 6.9 uV output tone, i.e. 83 dB against 0.1 V (hand run of benches/psrr.sp with the ripple amplitude set to 0, tt, commit ee5cded, before the 1 ns step limit and the chop clock's fix; that run's chop regularity was not checked, so this floor is not a clean one and its rerun is to come) | carrier_mean missed: 21.4-32.3 mV with mismatch (S2; listed in signoff/pending); the floor's clean rerun is to come |
| R11 | the DIV20 record was not coherent | tools/measure.py refuses windows that are not whole periods of tone, chop and carrier; the DIV20 bench uses 200 us | tests/test_measure.py: test_incoherent_window_is_refused, test_div20_chop_needs_200us; `make psrr-div20` (benches/psrr_div20.sp) | transistor record at tt in README.md; the model's DIV20 record (200 us, row psrr_20k_div20_model, every corner): 68.15 dB at tt (M1), against 93.1-95.9 dB in /21 |
| R12 | supply sequencing and EN release were unsafe | PVDD-domain UVLO in hbridge and fb_chopper (cells/hv_uvlo.spice); shifters' latches reset low; C1 reset differentially and C2 shorted while EN = 0; EN rises on a carrier peak (rtl/chop_clock.sv) | every whole-circuit bench starts with RST_N low and EN low and releases them; tests/rtl/tb_chop_clock.sv checks EN rises on a rising CLK edge | benches/seq_pvdd.sp, seq_avdd.sp, seq_rst.sp with rows on the output's average over two-carrier-period windows and the peak PVDD current (H: PVDD ramp 0 mV and 4.9-15.8 mA; AVDD dropout 61.4 mV and 682 mA at tt; RST_N phases at ss_cold 154-809 mV, unmet and listed) |
| R13 | g5v0d10v5 gate stress | CH_fb sense-line resistors limit the junction current in the dead time | | the stress rows of benches/power.sp and idle.sp (review D1 in the table below): CH_fb 4.16-4.96 V; the bridge's devices 5.745 V at ff_hot and the bootstrapped switches' 1.8 V devices 2.34-2.41 V are unmet and listed |
| R14 | the CI time did not add up | PSRR at 2 seeds a corner; idle 35 us; DIV20 a make target; psrr bench rows all on the same two samples | docs/runtime.md: one psrr run timed at tt and at ff_cold on one core; `minutes` set from them; CI's total recorded there | recorded |
| R15 | inputs at VCM fall below an NMOS pair's range at ss_cold | lvt NMOS pairs in A2 and the comparator | an input common-mode sweep of A2 and the comparator at ss_cold | rows a2_icm_margin and cmp_icm_margin (benches/icm.sp) at ss_cold: A2 0.06 V of margin, the comparator 0.15 V (H) |

## The second review (issue 4)

| case | finding | status | handled by / listed as |
|---|---|---|---|
| 1 | CMFB does not hold the carrier's differential DC | fixed in the design (no drift), still open against its check (listed) | a res_high_po leak across each C_t (780 kohm, tau 3 us, cells/carrier.spice): the differential mean settles instead of drifting (benches/blk/carrier_tran.sp: 0.25-0.28 mV at 25 us for RST_N released at four CLK phases; 19.8 mV with a 50.1 % CLK duty). With the kit's mismatch it settles to 21.4-32.3 mV (run S2), a static offset that the loop integrates away like a comparator offset; the 1 mV check (project row carrier_mean, run with the psrr bench's two mismatch samples a corner) misses and is listed in signoff/pending with three recorded attempts (docs/failures.md) |
| 2 | no corner runs the level shifters at low AVDD with high PVDD | project rows | ls_flip_lowavdd_highpvdd (benches/lsflip.sp: missed output edges of every AVDD-to-PVDD shifter of hbridge and fb_chopper) and skew_lowavdd_highpvdd (benches/skew.sp), both at ss_cold (slow, -40 C, AVDD 1.7 V) with PVDD 5.6 V (5.5 V plus ripple); ls_flip at every corner |
| 3 | the 217 Hz PSRR row runs without mismatch | built | the model's bench (signoff/inc/model.toml): in a run with no samples (psrr_217, thdn_1k) tools/model_params.py draws the kit's mismatch itself at seeds 1 and 2 (a copy of the header with MC_MM_SWITCH = 1 and that seed) and tools/model_run.py prints the worst draw and its seed (psrr_217_db_draw); M1: 93.10 dB at tt, from draw 2 |
| 4 | the same seed gives model and circuit different mismatch | built | the model's mismatch deck is benches/psrr.sp's netlist itself, unchanged up to its .control (tools/model_params.py, benches/model/mismatch.sp), solved unpowered; the drawn R_IN, R_FB and sense units and the switches' and A1 pair's delvto give rin_a/b, rfb_a/b, rsense_p/n, chin_d1-4, chfb_d1-4, a1_vos. One named device (fb_chopper's XRSP1 body, at tnom) is printed by both the psrr runs and the model (rows probe_psrr and probe_model at tt, seeds 1 and 2; goal probe_draw_gap_ohm <= 0.001 ohm); a 0.1 us cut of psrr.sp printed 2934.818 / 2940.481 ohm at seeds 1 / 2, equal to the model's deck, and four more devices (an R_FB unit, a CH_in finger, an A1 pair finger, a CH_fb device) matched too (helper run on a scratch configuration, commit facea30's files). S9 read a gap of 0.0023 ohm: psrr.sp echoed the probe to six digits; both decks now print twelve, and at tt the psrr runs read 2942.284813509 / 2943.065740104 ohm (run F5) against the model deck's 2942.284814 / 2943.06574 (run M2, `signoff sim signoff/jurlo.toml model --corner tt`). The blocks' own decks (a1_cmrr, skew, the comparator's offset) draw their own instances, not the circuit's: their mismatch is the kit's at the same seed, not the same draw |

## The design review of the first cut (issue 6, cases D1-D13)

Runs named here: **S3**, the second cut's sign-off runs (README.md's table has its figures and how they were made:
the psrr runs of tt, ss_cold, ss_hot and ff_cold from `.ci/run` on a clean clone of commit 459c74d, the rest by
`signoff sim` at commit 3450427; five corners, two mismatch samples where a row has them, A1 extracted); **H**, single
benches by `signoff sim signoff/jurlo.toml BENCH --corner C` on 2026-12-22 on the working tree of this issue (the
commit named where it matters); **A1**, `signoff run signoff/a1.toml` at commit a57ab5e (SIGNOFF PASS).

| case | finding | handled by | shown by | status |
|---|---|---|---|---|
| D1 | CH_fb gates past their rating | fb_chopper: 20 pF on each 1 kohm sense line (the dead-time spikes cannot cross it) and a reduced-swing CH_fb drive, nfet gates 0 to VGH and pfet gates VGL to PVDD with VGH = PVDD - VGL = 9/11 PVDD; issue 12: the bridge's power gates between PVDD/24 and 23/24 PVDD (a cascode in each last driver stage and a hold device); a1_bsw's bottom-plate hold, cascoded gate pull-down and filtered PHI were built and taken back (PSRR at ss_cold); a third switch, its bottom plate driven to VIN early, failed on a block bench (runs B1, B2: docs/failures.md) | rows stress_chfb_vgs_power, stress_chfb_vgs_idle, stress_g5_vgs_power, stress_lv_power, stress_lv_idle (benches/power.sp, idle.sp: the largest voltages over the run); PW4 (fourth cut, before the switch fix): g5 gate drive 5.528 / 5.523 V at ff_cold / ff_hot (was 5.694 / 5.746); S9: bridge 4.53-5.53 V at five corners; the redone switch 1.742-1.944 V at 0.5 W in S9, but it cost PSRR at ss_cold (docs/failures.md) and is taken back | CH_fb and the bridge's devices met; the 1.8 V devices of the switches unmet, listed with three attempts (docs/unlanded/bsw-stress.patch, bsw-attempt3.patch) |
| D2 | A1's CMFB loop broken at the wrong point, one phase | benches/loops.sp: a replica of the sink gates on the return side, both SC phases, the lower margin reported | pm_a1_cmfb (locked), pm_a1_cmfb_p1/_p2; H: 86.2-94.3 deg over five corners | met |
| D3 | other feedback amplifiers show no margin | benches/loops_cm.sp (new); the carrier's CMFB pair degenerated (its margin was 37.6-54.4 deg on a true break) | pm_a2_cm 83.6-95.6, pm_carrier_dm 80.5-85.2, pm_carrier_cm 65.2-106.7, pm_vcm_buf 90.1-90.7 deg, bias_loop largest loop gain -4.2 to -5.0 dB (H, five corners) | met; A2's and the VCM follower's loops are read by injection at the pair's reference gate (shared tail, where that method agreed with a true break within 1.4 deg on the carrier), not by a cut wire |
| D4 | the PWM loop's margin from a linear stand-in only | benches/loopgain.sp: the whole circuit at 0.5 W with a series differential tone in the feedback path at 290, 410 and 570 kHz, read by measure.py loopgain (whole-period DFT); the stand-in kept | rows pm_mod_tran and mod_fu_tran beside mod_fu_standin; H (A1's schematic): 59.8 deg / 377.6 kHz at tt against the stand-in's 66.6 deg / 394 kHz, 56.7 deg / 397.0 kHz at ff_cold against 63.2 deg / 425 kHz; the loop gains differ by less than 1 dB at 410 kHz | met; the rows run as `make loopgain` (signoff/long/), not in CI (signoff/pending: loopgain-ci); the ff_cold run's operating point came from the transient fallback (D10) |
| D5 | the skew bench leaves out CHOPLV's load | benches/skew.sp: CHOPLV loaded with a1_core's gating gates, CH_vir through them, CH_in, copies of A1's input, output and sink chopper switches and 75 fF of route | skew_samples and skew_asym_samples (2 samples, five corners); S3: skew 0.213-0.381 ns, skew_asym 0.045-0.287 ns with mismatch; nominal skew_asym 0.122-0.334 ns | skew met; nominal skew_asym missed at ss_hot and ff_hot after D12's fix moved CH_vir's timing, listed |
| D6 | the first chop may find CH_in under-bootstrapped; a comment contradicts the RTL | benches/seq_rst.sp prints the crossed switches' gate drive at the first chop against the second; a1_core's comment corrected; issue 12: the first CHOP one CLK period after EN (chop_clock's synchronised release) | row chin_boot_first; S3: 0.837 at ss_cold; SQ5 (issue 12): 1.00008 at the four RST_N phases at ss_cold; S9 | met |
| D7 | A1's gain in place is 42 dB | figures (benches/loops.sp, H, five corners) | loop gain 95.6-98.6 dB at 217 Hz, 82.2-84.5 dB at 1 kHz (plan >= 75), 39.2-44.6 dB at 20 kHz (gain error < 0.1 dB); the virtual-ground residue at 20 kHz and 0.5 W 1.24 mV at tt, 1.68 mV at ff_cold (-57 and -54 dB under the input); docs/design.md | limits no row: not changed |
| D8 | carrier_mean unmet | stays listed | docs/design.md: what the mean costs in modulation range | unmet, listed |
| D9 | the PSRR figure sits on its record's floor | measure.py prints floor_db (the 40 and 60 kHz bins) beside psrr_db in every psrr run; row psrr_floor (>= 89 dB); cause found by ripple-off runs; issue 12: the psrr bench at reltol 3e-4 | H: ripple-off tt records 4.3-8.1 uV at reltol 1e-3, 0.14-0.24 uV at 1e-4; RT1 (docs/runtime.md) at tt sample 1: floor 81.1 dB at 1e-3 (PSRR 95.4 dB, 14 dB under the floor: no measurement), 98.0 at 3e-4 (PSRR 85.75 dB, a measurement), 101.9-106.8 at 1e-4 (86.5-86.9 dB); S9 at every corner and sample; S10 (reltol 3e-4, 1 ns) at tt, ss_cold, ss_hot, ff_cold: floors 84.8-98.5 dB, under 89 at ss_cold sample 2 and ss_hot; F5 (5 ns cap): 81.2-92.4 dB; BY1/BY2 (ngspice's bypass at 3e-4): 75.8-91.5 dB, not kept | the floor cleared at tt; psrr_floor stays listed until every psrr run of the sign-off clears 89 dB |
| D10 | operating points only by the transient fallback | the two undefined reset states fixed (the replica lanes' own AVDD UVLO; A1's CM control tied to O1 in reset), and every whole-circuit bench starts from power-up (benches/inc/board.sp; E3) | docs/design.md (the latch table from P1); E3a/E3b; PW4, SQ5 and every whole-circuit run of S9 and S11 reach their operating point directly or by dynamic gmin stepping (their logs) | fixed: no transient fallback |
| D11 | ideal clock and control drive, few wire loads | every whole-circuit deck drives CLK, RST_N and DIV20 through 200 ohm with 0.5 ns edges (and a clkduty parameter); jurlo.spice loads CLK, EN, CHOP, CHOPLV/B, PWM/B and each bridge output (1 pF to its pad); hbridge its power-gate buses; a1_core's own nets from its extraction | the benches; S3 | done |
| D12 | gain and PSRR fail at ff_hot | cause: CH_vir's bootstrap drooping at ff, 85 C (a1_bsw's lvt pfets leaked); those pfets standard-threshold; CH_fb kept inside the rails (D1) | chop_ron at ff_hot: CH_in 31.4-38.0, CH_vir 162.8-177.1 ohm (were 2727 ohm and 90.8 kohm); S3 at ff_hot: gain 12.145 dB, PSRR 83.0 / 86.8 dB on floors of 86.3 / 90.1 dB; PW4 at ff_hot: gain 12.144 dB, efficiency 85.5 %; S9 at ff_hot; S11 at ff_hot: gain 12.144 dB, PSRR 86.49 / 88.33 dB on floors of 106.95 / 100.01 dB (measurements) | gain and PSRR met at ff_hot |
| D13 | the carrier follows CLK's duty | a coupling-cap carrier was built and removed it, but cost the whole circuit's PSRR (57.4 dB at tt), so it is not kept | rows gain_20k_clkduty and efficiency_clkduty (48 and 52 %, tt and ss_hot): with the coupling caps 12.169/12.170 dB and 86.86/86.85 % at tt, 12.208/12.211 dB and 84.55/84.54 % at ss_hot (H); S3 has the figures of the carrier as it stands | open, listed (clk-duty); the CLK pin accepts 50 +- 0.1 % |

## The review of the revisions after the second cut (issue 12, cases E1-E5)

Runs named here are docs/design.md's (P1, E3a/E3b, RT1, PW4, SQ5, MD5) and S9, this issue's sign-off run
(README.md).

| case | finding | handled by | shown by | status |
|---|---|---|---|---|
| E1 | a servo in place of the leak cannot settle in time | not in this issue: the carrier's PI servo is issue 13's | | open (issue 13; signoff/pending: carrier_mean, clk-duty) |
| E2 | the servo's own offset and cold start land on the mean | not in this issue: issue 13 | | open (issue 13) |
| E3 | the stalls that a uic start should avoid were uic starts | the power-up start was run on the revised cells at the stalled points before the benches moved to it: E3a (the psrr deck, 16 us, ss_cold, both samples) and E3b (seq_avdd at tt), both by dynamic gmin stepping and run through; then every whole-circuit bench starts from power-up (benches/inc/board.sp) | E3a/E3b (docs/design.md); the logs of PW4, SQ5 and S9's whole-circuit runs: no "transient fallback" note | done |
| E4 | the run-time target needs about 7x, not 3x | the floor-proof setting measured first, then the step cap and trtol at reltol 1e-4 and 3e-4, and the device count (`make runtime`, tools/runtime.py); the psrr bench at reltol 3e-4 | docs/runtime.md (RT1, RT2, F5, S9's CI time): 44.4 minutes of CPU at tt for the chosen setting, against the aim of 12; RT2's 5 ns cap, the fastest at tt, left floors of 81.2-92.4 dB at three corners (F5) and is not kept; the same deck takes 2.5x the CPU on the slower of this workplace's machines (T1 against H1); ngspice's bypass: 0.42-0.93x the CPU of the power, idle and sequencing benches with their figures within 0.5 % (BY1, BY2), taken there, and the psrr floor down to 75.8 dB, so not taken in psrr; S11, `.ci/run` on a clean clone of cf92d6b: 81 minutes and 573 minutes of CPU on 8 cores of the faster machine; S13, the same on 68b1b3b: 120 minutes and 889 | setting chosen; the aim is not reached, and CI fits 120 minutes only on 8 cores of the faster machines, at the limit in S13, not on the slower ones nor on 2 cores (docs/runtime.md) |
| E5 | a 45-55 % CLK duty defeats the release sequence | not in this issue: issue 13 (the release here is synchronised to CLK, with EN 3 CLK periods after the carrier's start) | | open (issue 13) |
