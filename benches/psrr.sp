* psrr: PSRR at 20 kHz of the whole circuit (transistors, the logic by d_cosim). Inputs shorted through their
* 100 ohm sources to 0.9 V, 200 mVpp at 20 kHz on PVDD, PVDD and PGND each through 50 mohm (routing resistance of
* the chopper paper, section III-B). The 20 kHz part of the differential bridge output over one 50 us window after
* 25 us of settling (1 tone, 5 chop and 105 carrier periods: whole periods, review R11), by tools/measure.py.
* Also: the carrier's differential mean over the carrier period ending at 25 us (R10) and the least time between
* a chop and an output edge (R4).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
.param tclk={1/2.1e6}
Vavdd avdd 0 {vdd}
Vpvdd pvdd_src 0 sin({pvdd} 0.1 20e3)
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05
Vcm incm 0 0.9
Rsp incm inp 100
Rsn incm inn 100
* CLK, RST_N and DIV20 as driven on chip (review D11): 200 ohm source impedance (a clock or logic driver's
* output) and 0.5 ns edges; the pins' wire loads are in jurlo.spice. clkduty sets CLK's duty at mid-swing.
.param clkduty=0.5
.param tedge=0.5n
Vclk clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {clkduty*tclk-tedge} {tclk})
Rclk clk_s clk 200
* reset released mid-phase of CLK, well clear of its edges
Vrst rst_s 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+tedge} {vdd})
Rrst rst_s rst_n 200
Vdiv div_s 0 0
Rdiv div_s div20 200
Vload outp nl 0
Rload nl nl2 8
Lload nl2 outn 44u
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
* Step control: step limit 1 ns and trtol 1. With a 5 ns limit (default trtol 7) the simulator at times took one
* ~1.9 ns step across a whole PWM edge (comparator, bridge logic and gate chains), so that bridge edge landed
* ~1.1 ns early; 14 of 105 such edges, all at PVDD < 4.93 V, read as 63.96 dB at tt. 1 ns alone still let one
* deck shift every edge; 1 ns with trtol 1 placed every edge (3.2 ns PWM to output) at the same run time.
.option trtol=1
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
.control
save v(outp) v(outn) v(pvdd_src) v(xdut.choplv) v(xdut.trip) v(xdut.trin)
tran 1n 75u 0 1n
let trid = v(xdut.trip)-v(xdut.trin)
meas tran tri_dmean avg trid from=24.52381u to=25u
let tri_dmean_mv = abs(tri_dmean)*1000
echo "tri_dmean_mv = $&tri_dmean_mv"
* one device's drawn value, as the model's mismatch deck reads it at the same seed (second review, case 4)
let probe_rsp1_ohm = @r.xdut.xfbc.xrsp1.rbody[resistance]
echo "probe_rsp1_ohm = $&probe_rsp1_ohm"
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(outp) v(outn) v(pvdd_src) v(xdut.choplv)
.endc
.end
