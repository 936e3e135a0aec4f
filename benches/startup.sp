* startup: the bias cell on a 1 us and a 1 ms AVDD ramp against a forced start (review: start-up of self-biased
* cells). Prints bias_error_pct = the largest error, in %, of the four IB currents and VCM of the ramped cells
* against the same cell started from its operating point with the core forced on (.ic on its mirror nodes).
* Measured 50 us after the 1 us ramp and 100 us after the 1 ms ramp.
.include ../cells/bias.spice
* forced start: supply steady from t = 0, core node voltages given as initial conditions
VDDF AVDDF 0 {vdd}
* 1 us and 1 ms ramps from 0 V
VDD1 AVDD1 0 PWL(0 0 1u {vdd})
VDD2 AVDD2 0 PWL(0 0 1m {vdd})
XBF IF1 IF2 IF3 IF4 VCMF AVDDF 0 bias
XB1 I11 I12 I13 I14 VCM1 AVDD1 0 bias
XB2 I21 I22 I23 I24 VCM2 AVDD2 0 bias
.ic v(xbf.ng)=0.77 v(xbf.pg)=1.09 v(xbf.st)=0.02
* consumer-like loads: 0 V ammeters into diode-connected nfets (a consumer's IB pin)
.subckt startup_load IN AGND
VM IN D 0
XD D D AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends startup_load
XLF1 IF1 0 startup_load
XLF2 IF2 0 startup_load
XLF3 IF3 0 startup_load
XLF4 IF4 0 startup_load
XL11 I11 0 startup_load
XL12 I12 0 startup_load
XL13 I13 0 startup_load
XL14 I14 0 startup_load
XL21 I21 0 startup_load
XL22 I22 0 startup_load
XL23 I23 0 startup_load
XL24 I24 0 startup_load
.save i(v.xlf1.vm) i(v.xlf2.vm) i(v.xlf3.vm) i(v.xlf4.vm) v(vcmf)
.save i(v.xl11.vm) i(v.xl12.vm) i(v.xl13.vm) i(v.xl14.vm) v(vcm1)
.save i(v.xl21.vm) i(v.xl22.vm) i(v.xl23.vm) i(v.xl24.vm) v(vcm2)
.control
set num_threads=1
tran 50n 1.1m 0 2u
meas tran f1 find i(v.xlf1.vm) at=1.1m
meas tran f2 find i(v.xlf2.vm) at=1.1m
meas tran f3 find i(v.xlf3.vm) at=1.1m
meas tran f4 find i(v.xlf4.vm) at=1.1m
meas tran fv find v(vcmf) at=1.1m
meas tran a1 find i(v.xl11.vm) at=51u
meas tran a2 find i(v.xl12.vm) at=51u
meas tran a3 find i(v.xl13.vm) at=51u
meas tran a4 find i(v.xl14.vm) at=51u
meas tran av find v(vcm1) at=51u
meas tran b1 find i(v.xl21.vm) at=1.1m
meas tran b2 find i(v.xl22.vm) at=1.1m
meas tran b3 find i(v.xl23.vm) at=1.1m
meas tran b4 find i(v.xl24.vm) at=1.1m
meas tran bv find v(vcm2) at=1.1m
let e0 = abs(a1/f1 - 1)
let e1 = abs(a2/f2 - 1)
let e2 = abs(a3/f3 - 1)
let e3 = abs(a4/f4 - 1)
let e4 = abs(av/fv - 1)
let e5 = abs(b1/f1 - 1)
let e6 = abs(b2/f2 - 1)
let e7 = abs(b3/f3 - 1)
let e8 = abs(b4/f4 - 1)
let e9 = abs(bv/fv - 1)
compose e values $&e0 $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8 $&e9
let emax = 100*vecmax(e)
let ibf_ua = f1*1e6
echo "ib_forced_ua = $&ibf_ua"
echo "vcm_forced_v = $&fv"
echo "bias_error_pct = $&emax"
quit
.endc
.end
