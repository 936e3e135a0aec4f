* ---------------------------------------------------------------------------------------------------------------
* comparator.sp: the comparator's hysteresis and its delay at the carrier's slope
* ---------------------------------------------------------------------------------------------------------------
* The comparator cell on the bias cell's IB and VCM, its inputs around VCM: vd = (O2P - O2N) - (TRIP - TRIN).
* PWM and PWMB each load 80 fF (the routed line's 75 fF in jurlo.spice and the bridge's gates).
* ph = 0: the carrier held (TRIP = TRIN), O2's difference ramps -250 -> +250 -> -250 mV over 24 us: the trip points
* v_up (PWM rising at mid-swing) and v_dn (falling), cmp_hys = v_up - v_dn, cmp_vos = (v_up + v_dn) / 2.
* ph = 1 (alterparam and reset, which keep the run's mismatch draw: cmp_redraw, the change of the pair's delvto
* across them, must be 0): O2 at VCM, TRIP - TRIN an ideal triangle of the carrier's peak tri_pk at 2.1 MHz (the
* carrier's own slope, 4 tri_pk fclk; tools/model_params.py sets tri_pk from benches/model/carrier.sp): cmp_td,
* from vd crossing its trip point to PWM at mid-swing, the mean of a falling and the next rising edge after the
* first carrier period (cmp_td_f, cmp_td_r), and cmp_td0, the same from vd's zero crossings.
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b comparator.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param tri_pk=0.5
.param ph=0 t1=0.1u fclk=2.1e6
VAVDD AVDD 0 {vdd}
XB ib_a1 ib_a2 ib_cmp ib_tri vcm AVDD 0 bias
VO1 vo1 0 pwl(0 -250m 12u 250m 24u -250m)
BVO vo 0 V = (1-ph)*v(vo1)
BTRI tri 0 V = ph*(time < t1 ? 0 : tri_pk*2/pi*asin(sin(2*pi*fclk*(time - t1))))
BO2P o2p 0 V = v(vcm) + 0.5*v(vo)
BO2N o2n 0 V = v(vcm) - 0.5*v(vo)
BTRP trip 0 V = v(vcm) + 0.5*v(tri)
BTRN trin 0 V = v(vcm) - 0.5*v(tri)
XC o2p o2n trip trin pwm pwmb ib_cmp AVDD 0 comparator
CPWM pwm 0 80f
CPWMB pwmb 0 80f
.control
set num_threads=1
save v(avdd) v(vo) v(tri) v(pwm)
tran 10n 24u 0 10n
let vd = v(vo) - v(tri)
let vh = mean(v(avdd))/2
meas tran v_up find vd when v(pwm)=$&vh rise=1
meas tran v_dn find vd when v(pwm)=$&vh fall=1
let cmp_hys = v_up - v_dn
let cmp_vos = (v_up + v_dn)/2
print cmp_hys
print cmp_vos
let dv0 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]
alterparam ph=1
reset
let cmp_redraw = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] - tran1.dv0
print cmp_redraw
tran 10p 0.85u 0 50p
let vd = v(vo) - v(tri)
let vh = mean(v(avdd))/2
let vu = tran1.v_up
let vn = tran1.v_dn
let t2 = 0.1u + 0.75/2.1e6
meas tran tx_f when vd=$&vn fall=1 td=$&t2
meas tran tx_r when vd=$&vu rise=1 td=$&t2
meas tran t0_f when vd=0 fall=1 td=$&t2
meas tran t0_r when vd=0 rise=1 td=$&t2
meas tran tp_f when v(pwm)=$&vh fall=1 td=$&t2
meas tran tp_r when v(pwm)=$&vh rise=1 td=$&t2
let cmp_td_r = tp_r - tx_r
let cmp_td_f = tp_f - tx_f
let cmp_td = (cmp_td_r + cmp_td_f)/2
let cmp_td0 = (tp_r - t0_r + tp_f - t0_f)/2
print cmp_td_r
print cmp_td_f
print cmp_td
print cmp_td0
.endc
.end
