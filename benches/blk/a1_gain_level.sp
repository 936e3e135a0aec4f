* a1_gain_level: review R5: gain against input level of A1's input network (CH_in + R_IN + R_FB) into an
* ideal virtual ground (X_P = X_N = 1.22 V held by sources, FBP = FBN = PVDD/2). CH_in is turned on at 0.5 us
* (CHOP = 0); the differential input v then ramps -0.92 -> +0.92 V (INP = 0.9 + v/2, INN = 0.9 - v/2, 100 ohm
* per side) over 1-19.4 us, slow enough for the bootstraps to follow. f(v) = I(X_P) - I(X_N) (the signal
* current into the virtual ground). Prints the input network's resistance per side (R_IN + CH_in + source)
* at mid-scale, the change of the CH_in on-resistance over +-0.45 V per side, the gain error over that range
* (chord gain at 0.9 V peak differential against 0.45 V), the closed-loop gain R_FB / (R_IN + Ron + 100) (R_FB = 8 x 12484 ohm, the unit's simulated value) and HD3 at 0.9 V peak differential from the
* odd polynomial through f(+-A), f(+-A/2).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_bsw.spice
.include ../../cells/a1_chin.spice
.include ../../cells/a1_res.spice
.temp 27
.param vdd=1.8 pvdd=5.0 vx=1.22
VDD AVDD 0 {vdd}
VCH CHOP 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VCHB CHOPB 0 PWL(0 0 0.5u 0 0.5001u {vdd})
* v(t): -0.92 V at 1 us to +0.92 V at 19.4 us (0.1 V/us)
VV V 0 PWL(0 -0.92 1u -0.92 19.4u 0.92)
EIP IPS 0 value={0.9 + v(v)/2}
EIN INS 0 value={0.9 - v(v)/2}
RSP IPS IP 100
RSN INS IN 100
XCH IP IN RPA RNA CHOP CHOPB AVDD 0 a1_chin
* ammeters between CH_in and R_IN
VAP RPA RP 0
VAN RNA RN 0
XRIP1 RP NIP 0 a1_res
XRIP2 NIP XP 0 a1_res
XRIN1 RN NIN 0 a1_res
XRIN2 NIN XN 0 a1_res
VFB FB 0 {pvdd/2}
XRFP1 FB F1 0 a1_res
XRFP2 F1 F2 0 a1_res
XRFP3 F2 F3 0 a1_res
XRFP4 F3 F4 0 a1_res
XRFP5 F4 F5 0 a1_res
XRFP6 F5 F6 0 a1_res
XRFP7 F6 F7 0 a1_res
XRFP8 F7 XP 0 a1_res
* ideal virtual ground: ammeters from X to the held level (current out of R_IN into X flows into VXP)
VXP XP VXR 0
VXN XN VXR 0
VXREF VXR 0 {vx}
.save v(v) i(VXP) i(VXN) i(VAP) i(VAN) v(ip) v(rpa) v(in) v(rna)
.control
set num_threads=1
tran 10n 19.4u 0 20n
let f = i(VAP) - i(VAN)
let ron_p = (v(ip)-v(rpa))/i(VAP)
* v = 0.1 V/us (t - 10.2 us): +-0.9 V (A, +-0.45 V per side) at 19.2 / 1.2 us, +-0.45 V at 14.7 / 5.7 us
meas tran fpa find f at=19.2u
meas tran fma find f at=1.2u
meas tran fph find f at=14.7u
meas tran fmh find f at=5.7u
let fa = (fpa - fma)/2
let fh = (fph - fmh)/2
let a3a3 = (fa - 2*fh)/0.75
let a1a = fa - a3a3
let hd3 = abs(a3a3/4/a1a)
let hd3_db = 20*log10(hd3)
* resistance per side around v = 0 (50 mV window); gain compression: chord gain at A against A/2
meas tran f0a find f at=9.95u
meas tran f0b find f at=10.45u
let r_mid = 0.05/(f0b-f0a)
let gerr_pct = 100*abs(fa/(2*fh) - 1)
* CH_in on-resistance change over the +-0.45 V per side (its side P at 0.45 / 1.35 V)
let rfb = 8*12484
let gain_db = 20*log10(rfb/r_mid)
meas tran rsw_lo find ron_p at=1.2u
meas tran rsw_mid find ron_p at=10.2u
meas tran rsw_hi find ron_p at=19.2u
let dron = abs(rsw_hi - rsw_lo)
echo "a1_in_r_per_side_ohm = $&r_mid"
echo "a1_chin_ron_0p45_0p9_1p35_ohm = $&rsw_lo $&rsw_mid $&rsw_hi"
echo "a1_chin_ron_change_ohm = $&dron"
echo "a1_in_gain_err_pct = $&gerr_pct"
echo "a1_in_gain_db = $&gain_db"
echo "a1_in_hd3_db = $&hd3_db"
quit
.endc
.end
