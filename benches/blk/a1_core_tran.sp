* a1_core_tran: a1_core at tt with ideal stand-ins outside it, two instances in one run:
*  XI (integration): FBP = FBN = PVDD/2, a 10 mV differential DC input: O1P - O1N must ramp at
*     -dVin/(R_IN C1) = -20 mV/us through the chops (CH_in, CH_vir and A1's choppers all swap together).
*  XL (closed loop): an ideal "bridge" OUTd = -(kp + wi/s) (O1P - O1N), kp 20, wi 2pi 50 kHz (loop unity
*     ~1.6 MHz, PM ~89 deg; loop gain ~38 dB at 20 kHz, so the stand-in's own error is ~0.2 %; with kp 4,
*     wi 2pi 200 kHz the loop sat near -160 deg at 20 kHz and peaked the gain by 2.2 %), OUTP/OUTN = PVDD/2 +- OUTd/2, fed back crossed through an ideal fb_chopper
*     (CHOP = 0: FBP = OUTN, FBN = OUTP; CHOP = 1: FBP = OUTP, FBN = OUTN). 0.2 V peak differential at 20 kHz
*     in, 100 ohm per side, CM 0.9 V: OUTd must be 4x the input; O1's CM must sit at VCM.
* CLK 2.1 MHz; CHOP 100 kHz with its edges on CLK edges (10.5 CLK periods per half); EN rises at 1.905 us.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_bsw.spice
.include ../../cells/a1_chin.spice
.include ../../cells/a1_chvir.spice
.include ../../cells/a1_res.spice
.include ../../cells/a1_ota.spice
.include ../../cells/a1_cmfb.spice
.include ../../cells/a1_core.spice
.temp 27
.param vdd=1.8 pvdd=5.0 tclk={1/2.1e6} kp=20 wi={2*3.14159265*50e3} vin=0.1 fin=20e3
VDD AVDD 0 {vdd}
VCMS VCM 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
VCH CHOP 0 PULSE(0 {vdd} 5u 100p 100p {5u-100p} 10u)
VCHB CHOPB 0 PULSE({vdd} 0 5u 100p 100p {5u-100p} 10u)
VEN EN 0 PWL(0 0 {4*tclk} 0 {4*tclk+100p} {vdd})
IIB1 AVDD IB1 10u
IIB2 AVDD IB2 10u
* ---- XI: integration ----
VIP1 IP1S 0 0.905
VIN1 IN1S 0 0.895
RSP1 IP1S IP1 100
RSN1 IN1S IN1 100
VFB1 FB1 0 {pvdd/2}
XI IP1 IN1 FB1 FB1 O1P1 O1N1 CHOP CHOPB EN CLK IB1 VCM AVDD 0 a1_core
* ---- XL: closed loop ----
VIP2 IP2S 0 SIN(0.9 {vin/2} {fin})
VIN2 IN2S 0 SIN(0.9 {-vin/2} {fin})
RSP2 IP2S IP2 100
RSN2 IN2S IN2 100
XL IP2 IN2 FBP2 FBN2 O1P2 O1N2 CHOP CHOPB EN CLK IB2 VCM AVDD 0 a1_core
* ideal bridge: integrator state VI (held at 0 while EN = 0), OUTd clamped to +-PVDD
BVI 0 VI I={v(en)>0.9 ? -wi*(v(o1p2)-v(o1n2)) : -1e3*v(vi)}
CVI VI 0 1
BOD OD 0 V={pvdd*tanh((v(vi) - kp*(v(o1p2)-v(o1n2)))/pvdd)}
BFP FBP2 0 V={v(chop)>0.9 ? pvdd/2+v(od)/2 : pvdd/2-v(od)/2}
BFN FBN2 0 V={v(chop)>0.9 ? pvdd/2-v(od)/2 : pvdd/2+v(od)/2}
* correlation for the 20 kHz amplitudes (window 10-60 us: one tone period, five chop periods)
BIS IS 0 V={(v(ip2s)-v(in2s))*sin(2*3.14159265*fin*time)}
BIC IC 0 V={(v(ip2s)-v(in2s))*cos(2*3.14159265*fin*time)}
BOS OS 0 V={v(od)*sin(2*3.14159265*fin*time)}
BOC OC 0 V={v(od)*cos(2*3.14159265*fin*time)}
.save v(o1p1) v(o1n1) v(o1p2) v(o1n2) v(od) v(is) v(ic) v(os) v(oc) i(VDD) v(xl.xp) v(xl.sp)
.control
set num_threads=1
tran 2n 60u 0 5n
* integration: O1d slope over one whole chop period (5-15 us), where A1's chopped offset averages out,
* and over each half (CHOP = 1: 5-10 us, CHOP = 0: 10-15 us), whose difference is the chopped offset
meas tran d1a find v(o1p1) at=5.2u
meas tran d1b find v(o1n1) at=5.2u
meas tran d2a find v(o1p1) at=10.2u
meas tran d2b find v(o1n1) at=10.2u
meas tran d3a find v(o1p1) at=15.2u
meas tran d3b find v(o1n1) at=15.2u
let slope_full = ((d3a-d3b)-(d1a-d1b))/10
let slope_ch1 = ((d2a-d2b)-(d1a-d1b))/5
let slope_ch0 = ((d3a-d3b)-(d2a-d2b))/5
let slope_ideal = -0.01/(25e3*20e-12)*1e-6
let vos_mv = 1000*(slope_ch1-slope_ch0)/2*1e6*20e-12*20e3
echo "a1_int_slope_v_per_us = $&slope_full"
echo "a1_int_slope_ideal_v_per_us = $&slope_ideal"
echo "a1_int_slope_chop1_v_per_us = $&slope_ch1"
echo "a1_int_slope_chop0_v_per_us = $&slope_ch0"
echo "a1_chopped_offset_mv = $&vos_mv"
* the first half period after EN (2.5-4.5 us, before any chop): the bootstraps fired by EN's rise
meas tran d0a find v(o1p1) at=2.5u
meas tran d0b find v(o1n1) at=2.5u
meas tran d4a find v(o1p1) at=4.5u
meas tran d4b find v(o1n1) at=4.5u
let slope_first = ((d4a-d4b)-(d0a-d0b))/2
echo "a1_int_slope_first_half_v_per_us = $&slope_first"
* closed loop
meas tran ps integ v(os) from=10u to=60u
meas tran pc integ v(oc) from=10u to=60u
meas tran qs integ v(is) from=10u to=60u
meas tran qc integ v(ic) from=10u to=60u
let gain = sqrt(ps^2+pc^2)/sqrt(qs^2+qc^2)
let gain_db = 20*log10(gain)
echo "a1_loop_gain_vv = $&gain"
echo "a1_loop_gain_db = $&gain_db"
let gideal = 8*12484/(2*12484 + 30 + 100)
echo "a1_loop_gain_ideal_vv = $&gideal"
let o1cm = (v(o1p2)+v(o1n2))/2
let o1d = v(o1p2)-v(o1n2)
meas tran cm_avg avg o1cm from=10u to=60u
meas tran cm_min min o1cm from=10u to=60u
meas tran cm_max max o1cm from=10u to=60u
meas tran o1d_max max o1d from=10u to=60u
meas tran o1d_min min o1d from=10u to=60u
let cm_err_mv = 1000*(cm_avg - 0.9)
meas tran cm_pre find o1cm at=1.8u
meas tran cm_rel max o1cm from=1.9u to=5u
meas tran cm_rel_min min o1cm from=1.9u to=5u
echo "a1_o1_cm_before_en_v = $&cm_pre"
echo "a1_o1_cm_after_en_max_v = $&cm_rel"
echo "a1_o1_cm_after_en_min_v = $&cm_rel_min"
echo "a1_o1_cm_error_mv = $&cm_err_mv"
echo "a1_o1_cm_min_v = $&cm_min"
echo "a1_o1_cm_max_v = $&cm_max"
echo "a1_o1_diff_max_v = $&o1d_max"
echo "a1_o1_diff_min_v = $&o1d_min"
meas tran idd avg i(VDD) from=10u to=60u
let idd_core_ua = -idd*1e6/2
echo "a1_core_idd_ua = $&idd_core_ua"
meas tran xavg avg v(xl.xp) from=10u to=60u
echo "a1_x_avg_v = $&xavg"
quit
.endc
.end
