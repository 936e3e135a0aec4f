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
  (sigma 0.92 ohm between sides). They do not solve the gate stress of review R13, which stays open.
- **The carrier has a leak resistor across each C_t** (the second review's case 1): the fully differential CMFB
  holds only the common mode, so the differential mean is held by R_leak = 780 kohm (tau 3 us). The leak
  multiplies any static error at the virtual grounds by (1 + R_leak/R_t) = 8.3: with the kit's mismatch the mean
  sits at 21-32 mV (run S2), a static offset that the loop takes as a comparator offset. A carrier with its OTA
  chopped at the CLK edges and 4x R_t drivers took that to 7-11 mV in the whole circuit but broke the loops
  bench's .ac (docs/failures.md), so it waits for the next issue. A CLK duty error moves the mean too (about
  19 mV for 50.1 %): the CLK pin needs a duty specification, or a drive that ignores duty.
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
