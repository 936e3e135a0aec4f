* psrr_div20: PSRR at 20 kHz with DIV20 = 1 (chop at CLK/20, 105 kHz), recorded without a limit (a make target,
* not a sign-off row). The whole circuit (transistors, the logic by d_cosim), inputs shorted through their 100 ohm
* sources to 0.9 V, 200 mVpp at 20 kHz on PVDD, PVDD and PGND each through 50 mohm, as psrr.sp; the 20 kHz part of
* the differential bridge output over 200 us after 25 us of settling: 4 tone, 21 chop and 420 carrier periods
* (review R11: a 50 us window would hold 5.25 chop periods and leak the chop residue into the bin).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
* supplies from power-up, pin drivers and speaker (RST_N released at 7.74 us; settling counted from t = 0)
.include inc/board.sp
.param prip=0.1 vdiv={vdd}
Rsp incm inp 100
Rsn incm inn 100
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
* Step control: step limit 1 ns and trtol 1. With a 5 ns limit (default trtol 7) the simulator at times took one
* ~1.9 ns step across a whole PWM edge (comparator, bridge logic and gate chains), so that bridge edge landed
* ~1.1 ns early; 14 of 105 such edges, all at PVDD < 4.93 V, read as 63.96 dB at tt. 1 ns alone still let one
* deck shift every edge; 1 ns with trtol 1 placed every edge (3.2 ns PWM to output) at the same run time.
.option trtol=1
* reltol 3e-4 (default 1e-3) lifts the record's floor (review D9, E4): at tt, sample 1, its bins read 98.0 dB
* under the ripple against 81.1 at 1e-3, for 1.4x the timepoints (docs/runtime.md, make runtime)
.option reltol=3e-4
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
.control
save v(outp) v(outn) v(pvdd_src) v(xdut.choplv) v(xdut.trip) v(xdut.trin)
tran 1n 225u 0 1n
let trid = v(xdut.trip)-v(xdut.trin)
meas tran tri_dmean avg trid from=24.52381u to=25u
let tri_dmean_mv = abs(tri_dmean)*1000
echo "tri_dmean_mv = $&tri_dmean_mv"
set wr_singlescale
set wr_vecnames
wrdata psrr_div20.dat v(outp) v(outn) v(pvdd_src) v(xdut.choplv)
.endc
.end
