* comparator_tran: Jurlo comparator at tt, 27 C. vd = (O2P - O2N) - (TRIP - TRIN), TRIP = TRIN = VCM.
*   XD: vd ramps -100 -> +100 mV and back at 5.5 mV/ns: delay from the zero crossing of vd (and from
*       the hysteresis trip) to PWM / PWMB at AVDD/2, both edges, the PWM-PWMB skew, mean supply current.
*   XH: vd ramps +-20 mV at 0.02 mV/ns: trip points, hysteresis and offset; static current.
*   Outputs loaded with 20 fF each.
* run: ngspice -b benches/blk/comparator_tran.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param sr=5.5e6
VAVDDD AVDDD 0 {vdd}
VAVDDH AVDDH 0 {vdd}
VCM VCMX 0 {vdd/2}
IIBD AVDDD IBD 10u
IIBH AVDDH IBH 10u
* fast ramp: -100 mV to +100 mV in 200 mV / 5.5 mV/ns = 36.36 ns
VVD VD 0 PWL(0 -0.1 50n -0.1 {50n+0.2/sr} 0.1 200n 0.1 {200n+0.2/sr} -0.1 400n -0.1)
BOPD OPD 0 V = v(VCMX) + v(VD)/2
BOND OND 0 V = v(VCMX) - v(VD)/2
XD OPD OND VCMX VCMX PWMD PWMBD IBD AVDDD 0 comparator
CPD PWMD 0 20f
CPBD PWMBD 0 20f
* slow ramp for the trip points
VVH VH 0 PWL(0 -0.02 2u 0.02 4u -0.02)
BOPH OPH 0 V = v(VCMX) + v(VH)/2
BONH ONH 0 V = v(VCMX) - v(VH)/2
XH OPH ONH VCMX VCMX PWMH PWMBH IBH AVDDH 0 comparator
CPH PWMH 0 20f
CPBH PWMBH 0 20f
.control
set num_threads=1
save VD VH PWMD PWMBD PWMH PWMBH i(VAVDDD) i(VAVDDH)
tran 0.05n 4u 0 0.5n
meas tran tz_up when v(VD)=0 rise=1
meas tran tz_dn when v(VD)=0 fall=1
meas tran tpwm_up when v(PWMD)=0.9 rise=1
meas tran tpwm_dn when v(PWMD)=0.9 fall=1
meas tran tpwmb_dn when v(PWMBD)=0.9 fall=1
meas tran tpwmb_up when v(PWMBD)=0.9 rise=1
meas tran vtrip_up find v(VH) when v(PWMH)=0.9 rise=1
meas tran vtrip_dn find v(VH) when v(PWMH)=0.9 fall=1
meas tran ist avg i(VAVDDH) from=0.3u to=0.8u
meas tran idyn avg i(VAVDDD) from=0 to=400n
let delay_rise_ns = (tpwm_up - tz_up)*1e9
let delay_fall_ns = (tpwm_dn - tz_dn)*1e9
let delayb_fall_ns = (tpwmb_dn - tz_up)*1e9
let delayb_rise_ns = (tpwmb_up - tz_dn)*1e9
let skew_pwm_up_pwmb_dn_ns = abs(tpwm_up - tpwmb_dn)*1e9
let skew_pwm_dn_pwmb_up_ns = abs(tpwm_dn - tpwmb_up)*1e9
let hyst_mv = (vtrip_up - vtrip_dn)*1000
let offset_mv = (vtrip_up + vtrip_dn)/2*1000
let delay_rise_from_trip_ns = delay_rise_ns - vtrip_up/5.5e6*1e9
let delay_fall_from_trip_ns = delay_fall_ns + vtrip_dn/5.5e6*1e9
let i_static_ua = -ist*1e6
let i_mean_switching_ua = -idyn*1e6
print delay_rise_ns delay_fall_ns delayb_fall_ns delayb_rise_ns
print delay_rise_from_trip_ns delay_fall_from_trip_ns
print skew_pwm_up_pwmb_dn_ns skew_pwm_dn_pwmb_up_ns
print hyst_mv offset_mv i_static_ua i_mean_switching_ua
.endc
.end
