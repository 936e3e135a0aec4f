# Review table

Each finding of the design review of the plan (R1-R15) and each case of the second review (issue 4, cases 1-4),
the test or run that shows it handled at this stage, and what is still to come. "First cut" figures are at tt
(27 C, AVDD 1.8 V, PVDD 5.0 V). Runs named here:

- `make blocks` (the block benches of benches/blk/, logs in build/blk/), run on 2026-12-21 at commit ee5cded.
- `signoff sim signoff/jurlo.toml BENCH --corner tt`, run on 2026-12-21 (commits named per row).
- S2: `signoff run signoff/jurlo.toml` on a clean clone of commit c49ca7e, all four corners, two mismatch samples
  for the PSRR bench; README.md's table has its figures.

## The design review (R1-R15)

| # | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | 1.8 V transmission gates dead near mid-rail | CH_in and CH_vir are bootstrapped NMOS switches (cells/a1_bsw.spice, constant Vgs = AVDD); A1's internal choppers lvt | benches/blk/a1_ron.sp, sweep 0.3-1.6 V (`make blocks`): CH_in 27.9-32.9 ohm over the whole sweep, 32.0 ohm max over 0.45-1.35 V; CH_vir 140.9-184.5 ohm, 179.7 max over 0.9-1.5 V; A1's folding-node chopper 200.7 ohm max; A1's gate chopper 1.89 kohm max (it carries no DC current). benches/blk/fbc_ron.sp (run by hand at commit 735f553, tt): the CH_fb path (the 1 kohm sense resistors + the g5v0d10v5 gate) 1171-1251 ohm over 0 to PVDD, the same for all four gates (no mismatch at tt: the mismatch of this path is a later issue's, with the error budget) | tt only; the sweep at every corner (ss_cold, AVDD 1.7 V first) is the next issue's |
| R2 | a comparator with two summed pairs saturates | one lvt pair behind passive res_high_po sums (cells/comparator.spice) | benches/blk/comparator_duty.sp (`make blocks`): duty against DC differential input to +-95 % of the real carrier's peak, largest error 0.0047 (duty 0.029 at -0.95, 0.978 at +0.95) | tt; ss_cold and ff_cold next |
| R3 | the 0.5 W modulation depth was understated | the power bench prints pout_w and mod_depth | S2: pout_w 0.494-0.500 W with 0.85 V peak in, mod_depth 0.62 (ff_cold) to 0.76 (ss_hot); a first run at tt with 0.93 V peak in gave 0.596 W (commit ee5cded), which set the input | shown at every corner |
| R4 | chops collide with output edges | fb_chopper delays CHOP by a replica of t_pwm before its level shifters (cells/fb_chopper.spice); project rows chop_edge_psrr and chop_edge_power (>= 5 ns) | psrr and power benches print chop_edge_min_ns (tools/measure.py chopgap); S2: 85.2-101.5 ns idle, 20.7-28.0 ns at 0.5 W | project rows in every sign-off run |
| R5 | CH_in's on-resistance change sets distortion outside the loop | bootstrapped CH_in, 30 um (cells/a1_chin.spice) | benches/blk/a1_gain_level.sp (`make blocks`): Ron 28.6 / 30.4 / 32.1 ohm at 0.45 / 0.9 / 1.35 V, change 3.5 ohm (<= 10), input network gain error 0.0005 %, HD3 -115 dB at 0.9 V peak differential | tt; the model's fit of Ron against voltage comes with the model |
| R6 | the PSRR budget missed a term and mis-added | terms as revised in architecture.md | the Python error budget, tested against the review's hand values | not built yet (signoff/pending: error-budget) |
| R7 | skew differing between chop directions leaks into the band | skew taken at commutation (currents), per direction; phi and phi-bar lanes built from the same cells; R_FB's RC in the replica | benches/skew.sp prints skew_ns and skew_asym_ns; project row skew_asym (<= 0.3 ns) | S2: skew_ns 0.51-0.95, skew_asym_ns 0.16-0.21 (0.26 at ss_cold with PVDD 5.6 V) |
| R8 | the 217 Hz stretch is capped by switch mismatch | | the error budget's 217 Hz terms; the model's psrr_217 row | not built yet (signoff/pending: model, error-budget) |
| R9 | loop numbers were nominal only | the carrier integrates CLK through res_high_po into MIM, the loop filter's device types (cells/carrier.spice) | benches/loops.sp: pm_mod_deg with K and t_pwm measured in the same run; S2: 63.5-67.8 deg, unity gain 359-423 kHz, loop gain 39.2-44.5 dB at 20 kHz, K 7.7-12.4 | the budget script over the corners is not built yet (error-budget) |
| R10 | the carrier starts wound up | carrier reset by RST_N; no slow servo; a res_high_po leak across each C_t (tau 3 us, see case 1); C1 and C2 shorted while EN = 0 | psrr bench prints tri_dmean_mv (the differential mean over the carrier period ending at 25 us); project row carrier_mean (<= 1 mV, with the psrr runs' mismatch). The ripple-off floor: the psrr deck with no ripple gave a 6.9 uV output tone, i.e. 83 dB against 0.1 V (hand run of benches/psrr.sp with the ripple amplitude set to 0, tt, commit ee5cded, before the 1 ns step limit and the chop clock's fix; that run's chop regularity was not checked, so this floor is not a clean one and its rerun is to come) | carrier_mean missed: 21.4-32.3 mV with mismatch (S2; listed in signoff/pending); the floor's clean rerun is to come |
| R11 | the DIV20 record was not coherent | tools/measure.py refuses windows that are not whole periods of tone, chop and carrier; the DIV20 bench uses 200 us | tests/test_measure.py: test_incoherent_window_is_refused, test_div20_chop_needs_200us; `make psrr-div20` (benches/psrr_div20.sp) | transistor record at tt in README.md; the model's records come with the model |
| R12 | supply sequencing and EN release were unsafe | PVDD-domain UVLO in hbridge and fb_chopper (cells/hv_uvlo.spice); shifters' latches reset low; C1 reset differentially and C2 shorted while EN = 0; EN rises on a carrier peak (rtl/chop_clock.sv) | every whole-circuit bench starts with RST_N low and EN low and releases them; tests/rtl/tb_chop_clock.sv checks EN rises on a rising CLK edge | the start-up benches (PVDD ramp with AVDD at 0, AVDD dropout) and their rows are the next issue's |
| R13 | g5v0d10v5 gate stress | CH_fb sense-line resistors limit the junction current in the dead time | | open: CH_fb's gates swing 0/PVDD, so an on gate sees up to PVDD + 0.9 V in the dead time; the stress row is the next issue's |
| R14 | the CI time did not add up | PSRR at 2 seeds a corner; idle 35 us; DIV20 a make target; psrr bench rows all on the same two samples | docs/runtime.md: one psrr run timed at tt and at ff_cold on one core; `minutes` set from them; CI's total recorded there | recorded |
| R15 | inputs at VCM fall below an NMOS pair's range at ss_cold | lvt NMOS pairs in A2 and the comparator | an input common-mode sweep of A2 and the comparator at ss_cold | not built yet (next issue) |

## The second review (issue 4)

| case | finding | status | handled by / listed as |
|---|---|---|---|
| 1 | CMFB does not hold the carrier's differential DC | fixed in the design (no drift), still open against its check (listed) | a res_high_po leak across each C_t (780 kohm, tau 3 us, cells/carrier.spice): the differential mean settles instead of drifting (benches/blk/carrier_tran.sp: 0.25-0.28 mV at 25 us for RST_N released at four CLK phases; 19.8 mV with a 50.1 % CLK duty). With the kit's mismatch it settles to 21.4-32.3 mV (run S2), a static offset that the loop integrates away like a comparator offset; the 1 mV check (project row carrier_mean, run with the psrr bench's two mismatch samples a corner) misses and is listed in signoff/pending with three recorded attempts (docs/failures.md) |
| 2 | no corner runs the level shifters at low AVDD with high PVDD | project rows | ls_flip_lowavdd_highpvdd (benches/lsflip.sp: missed output edges of every AVDD-to-PVDD shifter of hbridge and fb_chopper) and skew_lowavdd_highpvdd (benches/skew.sp), both at ss_cold (slow, -40 C, AVDD 1.7 V) with PVDD 5.6 V (5.5 V plus ripple); ls_flip at every corner |
| 3 | the 217 Hz PSRR row runs without mismatch | not built yet | the model; signoff/pending (under the key `model`) says its bench must draw fixed-seed mismatch for the model's parameters itself and report the worst draw, since the locked row has no samples |
| 4 | the same seed gives model and circuit different mismatch | not built yet | the model; signoff/pending (model) says its mismatch parameters come from decks that instantiate the complete jurlo.spice in the psrr bench's order, with a named device checked to draw identical values in both |
