* ---------------------------------------------------------------------------------------------------------------
* chin.sp: CH_in's on-resistance against its input voltage, chopped
* ---------------------------------------------------------------------------------------------------------------
* CH_in (a1_chin) as benches/chop_ron.sp measures it: both inputs ramp together from 0.3 to 1.6 V at 50 mV/us,
* CHOP changes every 5 us (so each output always has one switch on, bootstrapped as in the circuit), 100 uA is
* forced into each output from 0.7 us: Ron = (V(out) - V(in)) / 100 uA. Written to chin_ron.dat (time, input,
* Ron at RP, Ron at RN) on a 10 ns grid; tools/model_params.py fits R(v) = r0 + r1 (v - 0.9) + r2 (v - 0.9)^2 over
* 0.45-1.35 V, from 0.3 us after each chop to the next (the chop transient left out).
* A second run with every switch's threshold 10 mV up (delvto of each a1_bsw's XMSW) is written to chin_dvt.dat:
* the change over 10 mV is the switch's dR/dVth at its bootstrapped Vgs, used to turn the drawn threshold offsets
* into on-resistance offsets.
* Prints the run's Ron at 0.45, 0.9 and 1.35 V (both outputs averaged, in a settled half-period each).
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b chin.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_bsw.spice
.include ../../cells/a1_chin.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param tch=5u
.option reltol=1e-5
VAVDD AVDD 0 {vdd}
VCH CHOP 0 pulse(0 {vdd} {0.5u+tch} 1n 1n {tch-1n} {2*tch})
VCHB CHOPB 0 pwl(0 0 0.5u 0 0.501u {vdd} {0.5u+tch} {vdd} {0.5u+tch+1n} 0 {0.5u+2*tch} 0 {0.5u+2*tch+1n} {vdd}
+ {0.5u+3*tch} {vdd} {0.5u+3*tch+1n} 0 {0.5u+4*tch} 0 {0.5u+4*tch+1n} {vdd} {0.5u+5*tch} {vdd} {0.5u+5*tch+1n} 0)
VIN VIN 0 pwl(0 0.3 1u 0.3 27u 1.6)
XCHIN VIN VIN RP RN CHOP CHOPB AVDD 0 a1_chin
IRP 0 RP pwl(0 0 0.6u 0 0.7u 100u)
IRN 0 RN pwl(0 0 0.6u 0 0.7u 100u)
RKRP RP VIN 1G
RKRN RN VIN 1G
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(rp) v(rn)
tran 10n 23u 0 20n
linearize v(vin) v(rp) v(rn)
let ron_p = (v(rp) - v(vin))/100u
let ron_n = (v(rn) - v(vin))/100u
wrdata chin_ron.dat v(vin) ron_p ron_n
let r = (ron_p + ron_n)/2
* 0.45 V at 4 us, 0.9 V at 13 us, 1.35 V at 22 us
meas tran ron_045 find r at=4u
meas tran ron_090 find r at=13u
meas tran ron_135 find r at=22u
print ron_045
print ron_090
print ron_135
let d1 = @m.xchin.xs1.xmsw.msky130_fd_pr__nfet_01v8[delvto] + 0.01
alter @m.xchin.xs1.xmsw.msky130_fd_pr__nfet_01v8[delvto] = $&d1
let d2 = @m.xchin.xs2.xmsw.msky130_fd_pr__nfet_01v8[delvto] + 0.01
alter @m.xchin.xs2.xmsw.msky130_fd_pr__nfet_01v8[delvto] = $&d2
let d3 = @m.xchin.xs3.xmsw.msky130_fd_pr__nfet_01v8[delvto] + 0.01
alter @m.xchin.xs3.xmsw.msky130_fd_pr__nfet_01v8[delvto] = $&d3
let d4 = @m.xchin.xs4.xmsw.msky130_fd_pr__nfet_01v8[delvto] + 0.01
alter @m.xchin.xs4.xmsw.msky130_fd_pr__nfet_01v8[delvto] = $&d4
tran 10n 23u 0 20n
linearize v(vin) v(rp) v(rn)
let ron_p = (v(rp) - v(vin))/100u
let ron_n = (v(rn) - v(vin))/100u
wrdata chin_dvt.dat v(vin) ron_p ron_n
.endc
.end
