* seq_avdd: AVDD drops out and returns with PVDD up (review R12). The circuit runs at idle (inputs shorted through
* their 100 ohm to 0.9 V) from a normal start; at 10 us AVDD falls to 0 in 1 us, stays at 0 for 3 us and comes
* back in 1 us (from a power-up start: the first release at 7.74 us, the dropout at 17.14 us). The host's power-on reset follows AVDD: RST_N falls with AVDD's fall and is released 1 us after
* AVDD is back, mid-phase of CLK; CLK and the input common mode come from AVDD-domain drivers and scale with AVDD.
* The PVDD-domain UVLO must take both legs low and CH_fb off as AVDD goes, and the restart must be as clean as the
* first start: no leg high into the coil, no shoot-through, no DC step on the speaker. tools/measure.py seq prints
* the largest |average| of OUTP - OUTN over 1 us windows from 19 to 61 CLK periods (9.0-29.0 us: the first start
* and the restart), and the peak PVDD current over the same span, which includes normal switching (printed alone
* as ipvdd_run_pk_ma, 10-16 us).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
* its own order, from 0 V: both supplies ramp up together and RST_N is released at 16.25 CLK periods (as
* board.sp); AVDD drops out 9.4 us after that release, at 36 CLK periods
.param tclk={1/2.1e6}
.param tedge=0.5n
.param tramp=2u
.param tclk0={6*tclk}
.param tdrop={36*tclk}
Vavdd avdd 0 pwl(0 0 {tramp} {vdd} {tdrop} {vdd} {tdrop+1u} 0 {tdrop+4u} 0 {tdrop+5u} {vdd})
Vpvdd pvdd_src 0 pwl(0 0 {tramp} {pvdd})
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05
* input common mode from an AVDD-domain driver
Bcm incm 0 V = 0.5*v(avdd)
Rsp incm inp 100
Rsn incm inn 100
* CLK: 200 ohm source, 0.5 ns edges, swing following AVDD (review D11), from tclk0
.param clkduty=0.5
Vclkr clkr 0 pulse(0 1 {tclk0} {tedge} {tedge} {clkduty*tclk-tedge} {tclk})
Bclk clk_s 0 V = v(clkr)*v(avdd)
Rclk clk_s clk 200
* RST_N: released at 16.25 tclk, low from AVDD's fall to 1.3 us after AVDD is back (49.25 tclk)
Vrst rst_s 0 pwl(0 0 {16.25*tclk} 0 {16.25*tclk+tedge} {vdd} {tdrop} {vdd} {tdrop+tedge} 0 {49.25*tclk} 0 {49.25*tclk+tedge} {vdd})
Rrst rst_s rst_n 200
Vdiv div_s 0 0
Rdiv div_s div20 200
Vload outp nl 0
Rload nl nl2 8
Lload nl2 outn 44u
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
.option trtol=1
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
* bypass: a device is not evaluated again while its terminals stand still; 0.42-0.93x the CPU at tt,
* figures within 0.5 % (docs/runtime.md, runs BY1 and BY2)
.option bypass=1
.control
save v(outp) v(outn) i(vpvdd) v(pvdd_src) v(avdd)
tran 1n 29.524u 0 1n
let ipvdd = -i(vpvdd)
let iabs = abs(ipvdd)
meas tran ipvdd_run_pk max iabs from=10u to=16u
let ipvdd_run_pk_ma = ipvdd_run_pk*1000
echo "ipvdd_run_pk_ma = $&ipvdd_run_pk_ma"
set wr_singlescale
set wr_vecnames
wrdata seq_avdd.dat v(outp) v(outn) ipvdd v(avdd)
.endc
.end
