* a2_swing: output swing of A2's OTA at AVDD = 1.7 V (VCM 0.85 V), tt, 27 C.
*   a2_ota in an inverting gain of -1 (res 100 kohm in and back, as the integrator at low frequency),
*   loaded by 200 kohm a side (the comparator's sums). The differential input is swept to +-0.8 V; prints
*   each output's excursion from VCM and the gain error at +-0.7 V differential (+-0.35 V a side).
* run: ngspice -b benches/blk/a2_swing.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a2.spice
.temp 27
.param vdd=1.7 pvdd=5.0
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
IIB AVDD IB 10u
VID VID 0 0
BIP IP 0 V = v(VCMX) + v(VID)/2
BIN IN 0 V = v(VCMX) - v(VID)/2
RIP IP VXN 100k
RIN IN VXP 100k
RFP OP VXN 100k
RFN ON VXP 100k
XOTA VXP VXN OP ON IB VCMX AVDD 0 a2_ota
RLP OP VCMX 200k
RLN ON VCMX 200k
.control
set num_threads=1
dc VID -0.8 0.8 0.01
let vod = v(OP)-v(ON)
meas dc vod_p find vod at=-0.7
meas dc vod_n find vod at=0.7
meas dc op_hi find v(OP) at=-0.7
meas dc op_lo find v(OP) at=0.7
let gain_err_pct_pos = (vod_p/0.7 - 1)*100
let gain_err_pct_neg = (-vod_n/0.7 - 1)*100
let swing_up_v = op_hi - 0.85
let swing_dn_v = 0.85 - op_lo
meas dc vod_max max vod
meas dc vod_min min vod
print gain_err_pct_pos gain_err_pct_neg swing_up_v swing_dn_v vod_max vod_min
.endc
.end
