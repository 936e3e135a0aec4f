* ---------------------------------------------------------------------------------------------------------------
* carrier.sp: the carrier's peak, differential mean and leak time constant
* ---------------------------------------------------------------------------------------------------------------
* The carrier cell on the bias cell's IB and VCM, its CLK as benches/psrr.sp drives it (2.1 MHz, 50 % duty,
* 0.5 ns edges from 200 ohm, CLK's 120 fF of wire from jurlo.spice), its outputs into a comparator's passive sums
* (the comparator cell, A2's outputs at VCM).
* Run 1: RST_N released mid-phase of CLK as in psrr.sp: tri_pk, half the peak-to-peak of TRIP - TRIN, and
*   tri_mean, its mean, both over the carrier period ending at 25 us (psrr.sp's window for tri_dmean_mv). Step
*   limit 0.25 ns: the mean read 0.82, 0.85, 0.61 and -0.11 mV at 0.125, 0.25, 0.5 and 1 ns (tt, nominal).
* Run 2: released on a falling CLK edge, where the running triangle sits at its top peak; both drives start there
*   at once (the half-slope start is a release on the rising edge), so the differential mean starts about tri_pk
*   off and decays with the leak's time constant: from three one-period means 6 periods apart (m1, m2, m3),
*   tri_tau = 6 Tclk / ln((m1 - m2) / (m2 - m3)), whatever the mean settles to.
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b carrier.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/carrier.spice
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param tclk={1/2.1e6} tedge=0.5n
VAVDD AVDD 0 {vdd}
XB ib_a1 ib_a2 ib_cmp ib_tri vcm AVDD 0 bias
VCLK clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})
RCLK clk_s clk 200
CCLK clk 0 120f
VRST rst_s 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+tedge} {vdd})
RRST rst_s rst 200
XT clk rst trp trn vcm ib_tri AVDD 0 carrier
XC vcm vcm trp trn pwm pwmb ib_cmp AVDD 0 comparator
.option trtol=1
.control
set num_threads=1
save v(trp) v(trn) v(avdd)
tran 0.25n 25.1u 0 0.25n
let d = v(trp) - v(trn)
meas tran tri_mean avg d from=24.52381u to=25u
meas tran dmax max d from=24.52381u to=25u
meas tran dmin min d from=24.52381u to=25u
let tri_pk = (dmax - dmin)/2
print tri_pk
print tri_mean
* released on CLK's falling edge at 1.5 Tclk
let tc = 1/2.1e6
let tf = 1.5*tc
let te = tf + 0.5n
let va = mean(v(avdd))
alter @vrst[pwl] = [ 0 0 $&tf 0 $&te $&va ]
tran 1n 7.5u 0 1n
let d = v(trp) - v(trn)
let tc = 1/2.1e6
let t1 = 2.5*tc
let t2 = 3.5*tc
let t3 = 8.5*tc
let t4 = 9.5*tc
let t5 = 14.5*tc
let t6 = 15.5*tc
meas tran m1 avg d from=$&t1 to=$&t2
meas tran m2 avg d from=$&t3 to=$&t4
meas tran m3 avg d from=$&t5 to=$&t6
let tri_tau = 6*tc / ln((m1 - m2)/(m2 - m3))
print tri_tau
.endc
.end
