* mm_chin: CH_in's residual on-resistance mismatch after chopping (error budget term ch_in, paper eq. 3), with the
* kit's mismatch (the row runs two fixed-seed samples a corner). a1_chin alone: INP and INN at 0.9 V (the input
* common mode), RP and RN held 10 mV above (the real R_IN current, ~12 uA, is a fraction of a mV across 30 ohm:
* 10 mV keeps the switches as linear and the currents well above the solver's noise). CHOP toggles every 1 us:
* each bootstrapped switch is measured after a full off-on cycle (an operating point leaves a switch that is on
* from t = 0 unbootstrapped, cells/a1_bsw.spice). Currents averaged over 0.4 us at the end of a half:
* Input P's path averages S1 (INP-RP, CHOP = 0) and S3 (INP-RN, CHOP = 1); input N's S2 and S4:
*   dr_in_ohm = | (R_S1 + R_S3) - (R_S2 + R_S4) | / 2
* Also prints r_in_ohm, the mean switch on-resistance.
.include ../cells/a1_bsw.spice
.include ../cells/a1_chin.spice
VAVDD AVDD 0 {vdd}
* CHOP high 1-2 us and 3-4 us, low 2-3 us and 4-5 us
VCHOP CHOP 0 pulse(0 {vdd} 1u 100p 100p 1u 2u)
VCHOPB CHOPB 0 pulse({vdd} 0 1u 100p 100p 1u 2u)
VINP INP 0 0.9
VINN INN 0 0.9
VRP RP 0 0.91
VRN RN 0 0.91
XCH INP INN RP RN CHOP CHOPB AVDD 0 a1_chin
.control
save i(vrp) i(vrn)
tran 2n 5u 0 2n
* CHOP = 1 (3.5-3.9 us): RP from INN (S4), RN from INP (S3); CHOP = 0 (4.5-4.9 us): RP from INP (S1), RN from INN (S2)
meas tran i_s4 avg i(vrp) from=3.5u to=3.9u
meas tran i_s3 avg i(vrn) from=3.5u to=3.9u
meas tran i_s1 avg i(vrp) from=4.5u to=4.9u
meas tran i_s2 avg i(vrn) from=4.5u to=4.9u
let r1 = 0.01/abs(i_s1)
let r2 = 0.01/abs(i_s2)
let r3 = 0.01/abs(i_s3)
let r4 = 0.01/abs(i_s4)
let dr_in_ohm = abs((r1 + r3) - (r2 + r4))/2
let r_in_ohm = (r1 + r2 + r3 + r4)/4
echo "dr_in_ohm = $&dr_in_ohm"
echo "r_in_ohm = $&r_in_ohm"
.endc
.end
