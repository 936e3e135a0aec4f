# Run time (review R14)

One whole-circuit run is one ngspice process on one core (`set num_threads=1` in [spice] init); signoff runs the
corners and mismatch samples side by side. The figures below are the CPU time of ngspice, from `/usr/bin/time`
around `signoff sim`, which runs a bench's two mismatch samples at once (so one run's time is half the sum); the
machine had 8 cores and other runs beside these, so wall times were longer than the CPU times.

| run | command | CPU time of one run | commit |
|---|---|---|---|
| psrr, tt | `/usr/bin/time -f "%e %U" signoff sim signoff/jurlo.toml psrr --corner tt` | 668 s (1336 s for the two samples; wall 921 s) | 47d2216 (with the chop clock's one-threshold bridge) |
| psrr, ff_cold | `/usr/bin/time -f "%e %U" signoff sim signoff/jurlo.toml psrr --corner ff_cold` | 677 s (1354 s for the two samples; wall 730 s) | c49ca7e |
| power, tt | `/usr/bin/time -f "%e %U" signoff sim signoff/jurlo.toml power --corner tt` | 742 s (one run; wall 1015 s) | 47d2216 |

The 75 us benches (psrr, power) have `minutes = 45` and idle (35 us) 30: a sign-off runs all its runs side by side,
which stretches a run's wall time by about half (the first full run: 15-20 minutes a psrr run); psrr_div20
(225 us, a make target) has 60.

CI: `bash .ci/run` on a clean clone with an empty HOME (as CI runs it), 8 cores: `make test` took 1592 s (26.5 min)
at commit 6b892ea, all of it the sign-off run but for 2 s of pytest; 1130 s (18.8 min) at commit ae5261e with the
machine otherwise idle. Both runs ended SIGNOFF OPEN (every failure on signoff/pending), exit 0.

## Second cut (issue 6): five corners, A1 extracted

- A psrr run (75 us) with A1 extracted took 35.0 minutes of CPU at tt against 21.3 on A1's schematic (the same
  files, run by hand on the shared machine, 2026-12-22); the first cut's 11-12 minutes grew with the second cut's
  cells (fb_chopper's sense RC and divider, the sink chopper, the bootstrap fix) and again with the extraction.
- `.ci/run` on a clean clone of commit 459c74d (8 cores, nothing else running after its first minutes): pytest,
  `make layout` and `signoff run signoff/a1.toml` (PASS) in about 2 minutes, then `signoff run signoff/jurlo.toml`
  started its ten psrr runs; the eight of tt, ss_cold, ss_hot and ff_cold ran side by side and took 38-43
  minutes of wall time each. With the power, idle, duty and sequencing runs after them the whole run was heading
  for about 100 minutes, so it was stopped there and the CI content cut (commit 3450427): `.option klu` in the
  whole-circuit decks (the tool notes' 18 % on the idle bench), D13's four duty runs and D4's two 125 us loop-gain
  runs moved to make targets (`make duty`, `make loopgain`), the idle stress rows at tt only, the RST_N phase sweep
  at ss_cold only. What is left: 10 psrr, 5 power, 1 idle, 12 short sequencing runs and the block benches.
- The rest of the second cut's figures came from `signoff sim` runs of the cut configuration at commit 3450427
  (README.md, run S3). CI's own time for the cut configuration is recorded by the CI run that lands it.
- Options if CI grows again: the psrr bench at reltol 1e-4 (the floor's fix, docs/design.md) roughly doubles the ten
  psrr runs and does not fit; the long records belong to the model (the next issue).
- The psrr runs of tt, ss_cold, ss_hot and ff_cold again with KLU (the configuration CI runs), by
  `signoff sim signoff/jurlo.toml psrr --corner tt,ss_cold,ss_hot,ff_cold -j 8` at commit ad06f30 with nothing else
  running: about 35 minutes of wall time for the eight side by side; PSRR 78.5-110.9 dB (S3 without KLU: 75.3-101.2;
  the figures sit on the solver's floor, so the solver's options move them by several dB).

## The model, the logic and the flow (issue 7)

- The model bench (`model`, one command bench a corner and sample: the block decks of benches/model/, then the
  model's four records): `time signoff sim signoff/jurlo.toml model --corner tt -j 3` at commit facea30 (run M1)
  took 3 min 37 s of wall time and 6 min 52 s of CPU for its three runs side by side (the nominal run, which
  draws mismatch at two seeds and so runs the block decks twice, and the two samples). The model itself takes
  about 0.1 s of CPU for a 75 us record, and about 30 s in all for the four records of one parameter file, most
  of it in measure.py reading the 217 Hz and THD+N records. In a sign-off it runs at five corners and two samples,
  and each of the two circuit faults that name a model row reruns it at five corners: about 70 minutes of CPU
  in all, an estimate scaled from M1's 6 min 52 s for one nominal run and two samples (not measured run by run).
- `logic` (Verilator build and bench, Icarus reset test): about 7 s. `flow` (ORFS, sky130hd, to route, the final
  report and KLayout's DRC): 70-81 s of wall time on 2 cores (helper runs on a scratch configuration, and L1).
- `make curves` (the model's three sweeps at tt, run C1): about 6 minutes of wall time on one core, most of it the
  20 Hz PSRR point (a 50 ms record).

## CI at issue 7 (run S7)

`.ci/run` on a clean clone of commit 245be9f with shared/ beside it and an empty HOME, timed by
`/usr/bin/time -v` on this 8-core machine with nothing else heavy running: 63 min 38 s of wall time (exit 0;
`make test` 3818 s of it), 26740 s of user and 353 s of system CPU, 452 minutes of CPU in all. The jurlo sign-off's
spec check took 3089 s and its faults 635 s (the four model reruns at five corners and the logic fault).

On a 2-core machine the same CPU needs at least 226 minutes, past CI's limit of 120: **CI does not fit a 2-core
machine**, as it did not before this issue (the second cut's clean-clone run used 526 minutes of CPU). Most of it
is the ten 75 us psrr runs and five power runs (35-40 minutes of CPU each). The options left are the power-up
issue's (review E4): a cheaper step setting at the floor-proof tolerance, fewer devices in the drivers and
replicas, and the solver. No row of the lock leaves CI.

The same on a clean clone of commit 50964dd (run S8: S7's circuits, benches and rows, with the datasheet generator
and docs that followed it), timed the same way, took 84 min 2 s of wall time (exit 0; `make test` 5042 s, the
jurlo spec check 4220 s and its faults 704 s), 35633 s of user and 445 s of system CPU: 601 minutes of CPU, a
third more than S7 for the same runs. The figures were the same (the goal's gap 14.274 dB in both). So on this
machine a run's CPU time varies by a third between two runs, and on 2 cores CI needs 226 to 301 minutes.

## The power-up issue (issue 12): the floor against CPU (review E4)

`make runtime` runs the sign-off's psrr bench at tt (its two samples), then tools/runtime.py reruns sample 1's
run folder (its run.sp, cells.spice with A1 extracted, the d_cosim binary and signoff's ngspice start-up file)
once per step setting, one ngspice process each, and reads each record with tools/measure.py psrr; CPU is the
process's own user and system time (os.wait4), so it does not grow with the machine's load. Then the kit device
count of each subcircuit. Run RT1 was that table's first five settings on this issue's working tree (power-up
start, the fourth cut's cells, before the carrier's synchronised release and the switch fix), five processes side
by side beside other runs on 8 cores, 2026-12-23; run RT2 the three settings at reltol 3e-4 that follow, on the
same template while the sign-off run S9 ran.

| setting | reltol | max step | trtol | CPU (min) | vs reltol 1e-3 | timepoints | rejected | psrr_db | floor_db | run |
|---|---|---|---|---|---|---|---|---|---|---|
| base | 1e-3 | 1 ns | 1 | 33.8 | 1.00x | 225388 | 45169 | 95.37 | 81.11 | RT1 |
| r3e-4 | 3e-4 | 1 ns | 1 | 44.4 | 1.31x | 318666 | 72985 | 85.75 | 98.01 | RT1 |
| r1e-4 | 1e-4 | 1 ns | 1 | 55.0 | 1.63x | 431977 | 102975 | 86.50 | 101.88 | RT1 |
| r1e-4_h5 | 1e-4 | 5 ns | 1 | 52.4 | 1.55x | 388254 | 104290 | 86.91 | 106.77 | RT1 |
| r1e-4_h5_t7 | 1e-4 | 5 ns | 7 | 53.1 | 1.57x | 388254 | 104290 | 86.91 | 106.77 | RT1 |

Every operating point came by dynamic gmin stepping. How to read it:
- At reltol 1e-3 the 20 kHz bin (95.37 dB under the ripple) lies 14 dB under the floor bins (81.11 dB): the
  figure is the solver's error, not the circuit's PSRR. From 3e-4 on the floor clears 89 dB and PSRR settles at
  85.8-86.9 dB, 12-20 dB clear of its floor: measurements, which agree within 1.2 dB.
- At reltol 1e-4 a 5 ns step cap took fewer timepoints (0.90x) and 0.95x the CPU of a 1 ns cap, and its floor was
  higher; trtol 7 against 1 gave the same timepoints to the last one, so at that reltol trtol does not move the
  step. The step is set by the circuit's edges (the tool notes' rusage: an average step of ~0.2-0.4 ns).
- The chosen setting is the cheapest that cleared the floor at tt: reltol 3e-4 with the 1 ns cap and trtol 1
  (1.31x), now in benches/psrr.sp. Whether it clears 89 dB at every corner and sample is row psrr_floor in S9.
- The aim of a 75 us run within 12 minutes of CPU at tt is not reached: 44.4 minutes at the chosen setting,
  33.8 at reltol 1e-3. The circuit grew with this issue (the power-up ramp, the comparator's third stage, the
  bridge's cascodes and dividers, the replica latch): RT1's base run took 33.8 minutes against the 35 of the
  second cut at the same setting on a busier machine, so the two are within the machine's spread.

Kit devices of each subcircuit (RT1's cells.spice and run.sp; `tools/runtime.py devices`): jurlo 1113 in all, of
which fb_chopper 375 (the CH_fb lanes, the replica lanes with their latch, the gate-rail dividers' resistor units),
a1_core 374 (extracted: its resistor and MIM units and the eight bootstrapped switches), hbridge 228 (two legs of
100: shifters, dead-time RC, the taper-4 chains, the hold devices), carrier 47, a2 33, comparator 30, bias 25.
Device evaluation is ~68 % of a run's CPU (tool notes), so fewer devices in the drivers and replicas is the
circuit lever left; it is a design change and not made here.

CI at issue 12 (run S9): `.ci/run` on a clean clone of commit b9f5656, timed by `/usr/bin/time -v` on this 8-core
machine while other runs took 3-4 cores beside it (runtime RT2 and the bisection runs V1-V3): 2 h 5 min 57 s of wall
time, exit 2 (SIGNOFF FAIL: docs/failures.md, README.md), 44483 s of user and 424 s of system CPU: 748 minutes of
CPU. On a 2-core machine that needs at least 374 minutes, three times CI's limit of 120: **CI does not fit a 2-core
machine**, and on 8 cores it exceeds 120 minutes too when the machine is shared. The options left: fewer devices in
the drivers and replicas (docs/runtime.md above, not made), the 5 ns step cap at reltol 3e-4 (below), and a cheaper psrr record; no row of the lock
leaves CI.

RT2, the settings at reltol 3e-4 (same template as RT1, run beside S9): the 2 ns cap and trtol 7 were stopped
after 11.8 minutes to give S9 the cores; the 5 ns cap ran through:

| setting | reltol | max step | trtol | CPU (min) | timepoints | rejected | psrr_db | floor_db | run |
|---|---|---|---|---|---|---|---|---|---|
| r3e-4_h5 | 3e-4 | 5 ns | 1 | 29.3 | 265916 | 73461 | 85.86 | 102.56 | RT2 |

At tt, sample 1, that setting cleared the floor by more than reltol 3e-4 with the 1 ns cap (102.6 against 98.0
dB), read the same PSRR within 0.11 dB, and took 29.3 minutes of CPU against 44.4 (0.66x; 0.87x of reltol 1e-3
with the 1 ns cap). It is the fastest floor-proof setting found, but only at tt: it is not adopted until the five
corners show it (the 5 ns cap misplaced edges at reltol 1e-3 in the first cut, benches/psrr.sp).
F5 put that setting to the five corners on the circuit as it stands (docs/failures.md): the floors fell to
81.2-92.4 dB at tt, ss_cold and ss_hot. Its runs took 97-105 minutes of wall time with 10-12 processes on 8 cores
(CPU not read; about 70-76 minutes if shared evenly), so it may save about a third against S10's 1 ns runs below,
but not at a floor that measures PSRR. It is not adopted; the psrr bench stays at reltol 3e-4, 1 ns, trtol 1.
## CI at the end of this session (run S10)
`.ci/run` on a clean clone of commit 937abc3 with shared/ beside it and an empty HOME, timed by `/usr/bin/time -v`
on the 8-core machine with nothing else running, started at 14:54 UTC on 2026-12-23. It could not end within the
session: its first eight psrr runs (tt, ss_cold, ss_hot, ff_cold, side by side from 14:58, one process a core)
had each taken 73 minutes of CPU at 16:11 and ended at 16:33-16:48, 95-110 minutes of wall time with their CPU
close to it, against RT1's 44.4 minutes for the same setting at tt on the
circuit before the synchronised release (RT1's runs shared the machine too). So a psrr run of the circuit as it
stands takes 95-110 minutes of CPU, the ten about 1000, and CI's whole run more than S9's 748
minutes: **past 120 minutes on 8 cores as well as on 2.** Those eight runs then ended (read at 17:14 from their
post.log): PSRR 89.73 / 93.45 dB at tt, 89.43 / 81.91 at ss_cold, 97.46 / 79.91 at ss_hot, 86.12 / 91.76 at
ff_cold (samples 1 / 2) on floors of 95.94 / 98.54, 90.55 / 85.97, 85.99 / 84.77, 95.37 / 95.13 dB: all within
10 dB of their floor but ss_hot sample 1 (11.5 dB over it), so bounds; the floor under 89 dB at ss_cold sample 2
and both ss_hot samples (psrr_floor stays listed); chop_irregular 0 in all. The rest of S10 did not end in the session. What is left to cut is a
circuit or record change (fewer devices in the drivers and replicas, a shorter psrr record), not a solver
setting: the 5 ns cap (F5) cost the floor and saved no CPU.

## Hosts differ by 2.5x (stop 15's CI timeout), and ngspice's bypass

CI on commit 6918fe7 (S10's content) did not end within its 7200 s. Its sign-off of A1, the one part of that
CI log with times, took 187 s for the spec check and 33 s for DRC; `signoff run signoff/a1.toml` on this
session's 8-core machine took 55 s and 12 s, and 150 s and 12 s held to two cores by `taskset -c 0,1`. DRC runs
on one core, so CI's machine was about 2.75x slower a core, not short of cores (two slower cores would have taken
over 400 s for the spec check).

Machines of this workplace differ that much. The same deck, the psrr run folder of tt sample 1 at commit 6918fe7
cut to 30 us (`tools/runtime.py run ... --stop 30u`, reltol 3e-4, 1 ns cap, trtol 1, ngspice's own CPU by
os.wait4), took 31.4 minutes of CPU on one 8-core machine (L2 512 KiB a core, L3 8 MiB; four such runs side by
side, run T1) and 12.6 minutes on another (L2 1 MiB a core, L3 32 MiB; five side by side, run H1), both for
106773 timepoints: the count is the same to the last point, so the difference is the machine's, 17.6 against 7.1
ms a timepoint. S10's psrr runs (95-110 minutes of CPU each, above) took 2.5-2.9x BY1's 38.5 minutes for the same run at tt
on the faster kind (below), as a machine of the slower kind would. CI's machine at stop 15 was of the slower kind, or slower.

`.option bypass=1` (ngspice skips a device's evaluation when its terminal voltages have not moved beyond the
tolerances since the last iteration; off by default in ngspice 45) on the same 30 us deck (H1's machine, side by
side): 9.5 minutes of CPU against 12.6 (0.76x), 106930 timepoints, device load 371 s against 537 s. Method gear at
reltol 1e-3 took 11.5 minutes for 100412 timepoints: not cheaper.

Run BY1 (the faster machine, 2026-12-23, six processes side by side; `signoff sim signoff/jurlo.toml psrr
--corner tt` and `... power --corner tt` at commit 6918fe7, and the same on a copy with `.option bypass=1`):

| bench, tt | bypass | CPU (min) | timepoints | figures |
|---|---|---|---|---|
| psrr, samples 1 / 2 | 0 | ~38.5 each | | PSRR 89.727 / 93.452 dB on floors 95.943 / 98.544 dB (S10's to the digit) |
| psrr, samples 1 / 2 | 1 | ~31 each (0.80x) | 312817 / 314065 | PSRR 86.514 / 85.568 dB on floors 91.468 / 88.137 dB; chop_irregular 0 |
| power | 0 | ~29 | | gain 12.1666 dB, efficiency 85.882 %, 0.50362 W, stress_lv 2.1715 V, bridge Vgs 5.02754 V |
| power | 1 | 24.5 (0.84x) | 235037 | gain 12.1669 dB, efficiency 85.879 %, 0.50366 W, stress_lv 2.17149 V, bridge Vgs 5.02763 V |

On power, bypass moves no figure beyond its fourth digit. On psrr it lowers the floor by 4.5 and 10.4 dB at tt, and
the PSRR read moves by 3.2 and 7.9 dB, but both runs' PSRR lies within 10 dB of its floor either way: bounds, not
measurements, with and without it.

Run BY2 (the faster machine, 2026-12-24 00:02-00:55 UTC; a clone of commit 4f6e778 with `.option bypass=1` in
psrr, power, idle and the sequencing benches, against main as it was): `signoff sim signoff/jurlo.toml psrr
--corner ss_cold,ss_hot -j 4` on the clone, and `signoff sim signoff/jurlo.toml BENCH --corner tt -j 1` for idle,
seq_avdd, seq_rst and seq_pvdd on both, one after the other (six to eight processes on the 8 cores). CPU from
`/usr/bin/time`:

| bench | corner | CPU without / with bypass | figures without / with bypass |
|---|---|---|---|
| psrr (4 runs) | ss_cold, ss_hot | (S10, other machine) / 23.2 min each | PSRR 89.43 / 81.91, 97.46 / 79.91 dB on floors 90.55 / 85.97, 85.99 / 84.77 (S10) against 81.47 / 98.88, 80.87 / 78.84 dB on floors 84.53 / 77.86, 75.76 / 87.01 dB (ss_cold, ss_hot; samples 1 / 2) |
| idle | tt | 12.1 / 9.8 min (0.81x) | 9.9053 / 9.9016 mW; stress_lv_idle 2.0713 / 2.0705 V; bridge Vgs 5.0275 / 5.0273 V |
| seq_avdd | tt | 11.3 / 4.8 min (0.42x) | out_avg 75.310 / 74.958 mV; PVDD's peak 583.2 / 585.0 mA |
| seq_rst (4 phases) | tt | 17.0 / 14.5 min (0.85x) | out_avg 49.40-49.56 / 49.22-49.51 mV; chin_boot_first 1.0000 / 1.0000-1.0001 |
| seq_pvdd | tt | 32.0 / 29.8 s (0.93x) | out_avg 0.0003 mV; PVDD's peak 2.4596 mA, both |

With bypass the psrr floors at ss_cold and ss_hot fell to 75.8-87.0 dB (S10: 84.8-90.6), and ss_cold sample 2's
20 kHz bin sank 21 dB under its floor: the setting trades the record's floor, the thing review D9 asks for, for
CPU. So the psrr bench keeps reltol 3e-4 with the 1 ns cap and no bypass (psrr_floor's attempt 6, not kept); the
power, idle and sequencing benches take `.option bypass=1` (0.42-0.93x their CPU at tt), whose figures move by at
most 0.5 % (seq_avdd's out_avg) and by the fourth digit elsewhere.

## CI at the end of issue 12 (run S11)

`.ci/run` on a clean clone of commit cf92d6b (the psrr bench as in S10, the power, idle and sequencing benches
with bypass) with shared/ beside it and an empty HOME, timed by `/usr/bin/time -v` on the faster 8-core machine
(H1's), 2026-12-24 00:46-02:07 UTC, nothing else running but BY2's last sequencing run in its first nine minutes:
**1 h 21 min 5 s of wall time**, exit 0 (SIGNOFF PASS for a1, SIGNOFF OPEN for jurlo with every failure on
signoff/pending), `make test` 4858 s of it (the jurlo spec check 3992 s, its faults 769 s), 33967 s of user and
386 s of system CPU: **573 minutes of CPU**. The first eight psrr runs took 36 minutes of wall time side by side, the two of
ff_hot ran after them beside the power runs; from those wall times (CPU per run not read) the ten are about
two thirds of the CPU. Every PSRR, floor and
chop figure repeats S10's to the digit where both ran; no run needed the transient fallback.

What that means for CI's machine:
- On 8 cores of the faster kind CI takes about 81 minutes, inside 120 (S13, below, took 120 on the same kind).
- On 8 cores of the slower kind (2.5-2.75x a core, runs T1 and H1 and stop 15's A1 times) the same CPU is
  1430-1580 minutes there, about 180-200 minutes of wall time: **CI does not fit the slower machine**.
- On 2 cores it needs at least 287 minutes on the faster kind and over 700 on the slower: **CI does not fit a
  2-core machine**.

The options left, none of them a solver setting that keeps the psrr floor (RT1, RT2, F5, BY1, BY2): fewer devices
in the drivers and replicas (hbridge 228, fb_chopper 375 of the 1113 kit devices); a bridge and driver that switch
in fewer steps (the average step of 0.2-0.3 ns is set by the edges of the gate chains); a psrr record that needs
less than 75 us. No row of the lock leaves CI.

Run S12, the same on a clean clone of commit b56a12b (S11's circuits and benches; docs, pending reasons and one
bench comment changed), on the same machine with nothing else running, 2026-12-24 02:49-04:24 UTC, timed by
`time` around `/usr/bin/time -v`: **1 h 34 min 25 s of wall time**, exit 0, `make test` 5665 s (the jurlo spec
check 4633 s, its faults 933 s), 39716 s of user and 446 s of system CPU: **669 minutes of CPU**, 17 % more than
S11 for figures equal to the digit (PSRR, gain, efficiency, seq_avdd). So the same content on the same machine
varies by a sixth run to run; on 2 cores S12's CPU needs at least 335 minutes.

Run S13, the same on a clean clone of commit 68b1b3b (S12's content with one datasheet note), on an 8-core
machine of this workplace (Xeon at 2.60 GHz) with nothing else running, 2026-12-24 16:12-18:12 UTC, timed by
`time`: **120 min 0 s of wall time**, exit 0, `make test` 7194 s (the jurlo spec check 6441 s, its faults
664 s; A1's spec check 56 s and its DRC 12 s, as the 55 s and 12 s of the faster kind), 52989 s of user and
342 s of system CPU: **889 minutes of CPU**, 33 % more than S12 for figures equal to S11's to the digit (PSRR,
gain, efficiency, seq_avdd). The faster kind's 8 cores then reached CI's 120 minutes too; on 2 cores S13's CPU
needs at least 445 minutes.

Run S14, the same on a clean clone of commit 379b3a1 (S13's content with docs mended), laid as CI lays it
(shared/ copied beside, HOME empty, CI=true, the session's environment otherwise kept; S13 ran under `env -i`
with PATH, HOME and the kit's variables only), on the same machine with nothing else running, 2026-12-24
18:18-19:46 UTC, timed by `time`: **87 min 54 s of wall time**, exit 0, `make test` 5273 s (the jurlo spec check
4558 s, its faults 624 s; A1's spec check 57 s), 37983 s of user and 234 s of system CPU: **637 minutes of CPU**,
for figures equal to S11's to the digit (PSRR, gain, efficiency, seq_avdd). Over S11 to S14 the same content
took 573-889 CPU-minutes on this machine kind; the cause of S13's excess was not found. On 2 cores S14's CPU
needs at least 318 minutes.
