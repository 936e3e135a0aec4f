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
