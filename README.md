# Jurlo

Jurlo is a filterless class-D speaker amplifier IP on SKY130. It drives a bridge-tied speaker (8 ohm in series
with 44 uH) from a PVDD of 4.5 to 5.5 V, with AVDD 1.7 to 1.9 V, over -40 to 85 C, at a gain of four. Its loop
is second order with AD-mode PWM at 2.1 MHz, and its main figure is a power-supply rejection of at least 70 dB at
20 kHz, reached by chopping the input resistors, the feedback resistors and the first integrator at f_sw/21
(100 kHz), on alternate carrier peaks, after "A Chopper Class-D Amplifier for PSRR Improvement Over the Entire
Audio Band" (IEEE JSSC, 2022), sections II to IV.

This is the first cut: every analog block as hand-sized transistors, the chopping-clock logic as synthesisable
SystemVerilog run inside the transistor simulation, a bench for every transistor row of the specification.
Corners and mismatch are not closed yet, A1 is not drawn yet, and the real-number model, the logic's own bench
and flow, and the faults are later work: signoff/pending lists all of it.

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
| a1_core | cells/a1_core.spice with a1_ota, a1_cmfb, a1_chin, a1_chvir, a1_bsw, a1_res | CH_in (bootstrapped), R_IN 2 units, R_FB 8 units, CH_vir (bootstrapped), A1 (chopped folded cascode, NMOS pair, switched-capacitor CMFB), C1 20 pF MIM a side |
| a2 | cells/a2.spice | second integrator: two-stage Miller OTA, lvt pair, continuous CMFB, R2 100 k, C2 24 pF with Rz |
| carrier | cells/carrier.spice | triangle from CLK through res_high_po into MIM, fully differential with CMFB and a leak resistor, reset by RST_N |
| comparator | cells/comparator.spice | one lvt pair behind passive res_high_po sums, hysteresis, PWM and PWMB |
| fb_chopper | cells/fb_chopper.spice with cells/hv_*.spice | CH_fb (g5v0d10v5 transmission gates), t_pwm delay, level shifters, PVDD drivers, the replica making CHOPLV |
| hbridge | cells/hbridge.spice with cells/hv_*.spice | UVLO, level shifters, break-before-make dead time, taper-4 drivers, 10 mm pfet and 6 mm nfet switches |
| chop_clock | rtl/chop_clock.sv, run through cells/chop_clock.spice | /21 (/20 on DIV20) chopping clock and EN, by ngspice's d_cosim in Icarus |
| top | cells/jurlo.spice | `jurlo INP INN CLK RST_N DIV20 OUTP OUTN AVDD AGND PVDD PGND` |

## Results

RESULTS_TABLE

## Use

    make sim     # the whole circuit at tt: gain, efficiency and PSRR, with their figures (about 25 minutes)
    make test    # pytest, then `signoff run` on each configuration under signoff/, then signoff/pending

`make` builds what the benches need (the chop_clock RTL compiled for d_cosim). `make blocks` runs the block benches
(benches/blk/), `make psrr-div20` the DIV20 PSRR record, `make tables` regenerates the sizing tables.

Jurlo needs the `signoff` command, the project's sign-off, besides ngspice 45 with d_cosim, Icarus Verilog and
Yosys. The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending), which CI prints.

## Where things are

- cells/: one hand-written subcircuit a file, the reasons for the sizes beside the devices, citing the tables in
  sizing/ (gm/ID, ft, gm*ro and ID/W against Vgs at a few L for the six device types; inverter and level-shifter
  delays; made by sizing/tables.py from the decks beside it).
- benches/: the sign-off benches (plain ngspice decks): psrr, power, idle, skew, loops, startup, lsflip, and
  psrr_div20 (recorded, no limit); benches/blk/: the block benches.
- rtl/chop_clock.sv and its short Icarus test tests/rtl/tb_chop_clock.sv.
- tools/measure.py: coherent single-bin DFT on the simulator's own time points, PSRR, gain, efficiency, the least
  chop-to-edge time and missed level-shifter edges; tested on synthetic records (tests/make_cases.py writes them
  into tests/cases/).
- signoff/jurlo.toml (includes the locked signoff/jurlo.limits.toml), signoff/pending.
- docs/: review.md (the design review's findings and what shows each handled), failures.md (each design failure,
  its cause and fix), design.md (where the first cut departs from the plan), runtime.md (run times and CI time).
