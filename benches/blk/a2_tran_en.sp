* a2_tran_en: A2 as the integrator with EN, tt, 27 C. O1 = VCM +- 5 mV (10 mV differential) from t = 0;
*   EN = 0 until 2 us: C2 is shorted, O2 holds at -(Rz/R2) x 10 mV = -5 mV differential; after release
*   O2 ramps at -10 mV/(R2 C2) = -4.1 mV/us differential. Loaded by the comparator with TRIP = TRIN = VCM.
*   Prints the held value, the ramp rate after release, the output common mode and A2's supply current.
* run: ngspice -b benches/blk/a2_tran_en.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a2.spice
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VAVDDC AVDDC 0 {vdd}
VCM VCMX 0 {vdd/2}
VEN EN 0 PWL(0 0 2u 0 2.0001u {vdd})
IIB AVDD IB 10u
IIBC AVDDC IBC 10u
VO1P O1P 0 {vdd/2+0.005}
VO1N O1N 0 {vdd/2-0.005}
XA2 O1P O1N O2P O2N EN IB VCMX AVDD 0 a2
XCMP O2P O2N VCMX VCMX PWM PWMB IBC AVDDC 0 comparator
.control
set num_threads=1
save O2P O2N VCMX i(VAVDD)
tran 2n 12u 0 10n
let vod = v(O2P)-v(O2N)
let vocm = (v(O2P)+v(O2N))/2 - v(VCMX)
meas tran held find vod at=1.9u
meas tran v4 find vod at=4u
meas tran v10 find vod at=10u
meas tran cm find vocm at=10u
meas tran ia avg i(VAVDD) from=1u to=1.9u
let held_mv = held*1000
let ramp_mv_per_us = (v10-v4)/6e-6*1e-3
let cm_err_mv = cm*1000
let i_a2_ua = -ia*1e6
print held_mv ramp_mv_per_us cm_err_mv i_a2_ua
.endc
.end
