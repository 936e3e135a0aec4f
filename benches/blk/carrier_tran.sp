* carrier_tran: Jurlo carrier at tt, 27 C. Carriers on one 2.1 MHz CLK:
*   A-D: RST_N released at CLK phases 0, 1/4, 1/2, 3/4 (1 us + phase); F: as B on its own CLK with a 50.1 %
*   duty (0.48 ns long high phase). No mismatch here: carrier_mc.sp prints the differential mean at 25 us
*   for one mismatch sample a run, and the psrr bench's samples print it in the whole circuit (tri_dmean_mv).
*   Prints the peak differential amplitude, where the peaks fall against CLK edges, the held value before
*   release, and, over the two whole CLK periods ending at 25 us, the differential mean (TRIP - TRIN) and
*   the common-mode error (TRIP + TRIN)/2 - VCM (R10); also the same means ending at 20 us, whose change
*   to 25 us is what is still settling; plus the supply current of the five CLK-sharing carriers.
*   Step limit 0.25 ns: at 1 ns the two-period means jitter by +-0.4 mV from window to window (numerical).
* run: ngspice -b benches/blk/carrier_tran.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/carrier.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param tclk={1/2.1e6}
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
VCLKF CLKF 0 PULSE(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p+0.001*tclk} {tclk})
VRA RA 0 PWL(0 0 {1u+0.00*tclk} 0 {1u+0.00*tclk+100p} {vdd})
VRB RB 0 PWL(0 0 {1u+0.25*tclk} 0 {1u+0.25*tclk+100p} {vdd})
VRC RC 0 PWL(0 0 {1u+0.50*tclk} 0 {1u+0.50*tclk+100p} {vdd})
VRD RD 0 PWL(0 0 {1u+0.75*tclk} 0 {1u+0.75*tclk+100p} {vdd})
IIA AVDD IBA 10u
IIB AVDD IBB 10u
IIC AVDD IBC 10u
IID AVDD IBD 10u
IIF AVDDF IBF 10u
VAVDDF AVDDF 0 {vdd}
XA CLK RA TPA TNA VCMX IBA AVDD 0 carrier
XB CLK RB TPB TNB VCMX IBB AVDD 0 carrier
XC CLK RC TPC TNC VCMX IBC AVDD 0 carrier
XD CLK RD TPD TND VCMX IBD AVDD 0 carrier
XF CLKF RB TPF TNF VCMX IBF AVDDF 0 carrier
* comparator summing-resistor load on each output: 2 x 100 kohm to VCM (A2's outputs at VCM)
RLPA TPA VCMX 200k
RLNA TNA VCMX 200k
RLPB TPB VCMX 200k
RLNB TNB VCMX 200k
RLPC TPC VCMX 200k
RLNC TNC VCMX 200k
RLPD TPD VCMX 200k
RLND TND VCMX 200k
RLPF TPF VCMX 200k
RLNF TNF VCMX 200k
.control
set num_threads=1
save CLK TPA TNA TPB TNB TPC TNC TPD TND TPF TNF VCMX i(VAVDD)
tran 0.25n 25.2u 0 0.25n
let tw0 = 25u - 2*4.761905e-7
let dA = v(TPA)-v(TNA)
let dB = v(TPB)-v(TNB)
let dC = v(TPC)-v(TNC)
let dD = v(TPD)-v(TND)
let dF = v(TPF)-v(TNF)
let cA = (v(TPA)+v(TNA))/2-v(VCMX)
let cC = (v(TPC)+v(TNC))/2-v(VCMX)
meas tran mA avg dA from=24.047619u to=25u
meas tran mB avg dB from=24.047619u to=25u
meas tran mC avg dC from=24.047619u to=25u
meas tran mD avg dD from=24.047619u to=25u
meas tran mF avg dF from=24.047619u to=25u
meas tran mA20 avg dA from=19.047619u to=20u
meas tran mC20 avg dC from=19.047619u to=20u
meas tran mF20 avg dF from=19.047619u to=20u
meas tran heldA find dA at=0.9u
meas tran cmA avg cA from=24.047619u to=25u
meas tran cmC avg cC from=24.047619u to=25u
meas tran ppA pp dA from=24.047619u to=25u
* peaks in the CLK period starting at 24.047619 us + tclk/2 (rising edge of CLK at 24.2857 us)
meas tran tmax max_at dA from=24.2u to=24.7u
meas tran tmin min_at dA from=24.0u to=24.5u
meas tran tfall when v(CLK)=0.9 fall=51
meas tran trise when v(CLK)=0.9 rise=51
meas tran iavg avg i(VAVDD) from=24.047619u to=25u
let amp_pk_v = ppA/2
let top_peak_vs_fall_ns = (tmax - tfall)*1e9
let bot_peak_vs_rise_ns = (tmin - trise)*1e9
let mean_mv_A = mA*1000
let mean_mv_B = mB*1000
let mean_mv_C = mC*1000
let mean_mv_D = mD*1000
let mean_mv_F_duty501 = mF*1000
let settle_mv_A_20to25us = (mA-mA20)*1000
let settle_mv_C_20to25us = (mC-mC20)*1000
let settle_mv_F_20to25us = (mF-mF20)*1000
let held_mv_A = heldA*1000
let cm_err_mv_A = cmA*1000
let cm_err_mv_C = cmC*1000
let i_five_carriers_ua = -iavg*1e6
print tfall trise tmax tmin
print amp_pk_v top_peak_vs_fall_ns bot_peak_vs_rise_ns
print held_mv_A
print mean_mv_A mean_mv_B mean_mv_C mean_mv_D mean_mv_F_duty501
print settle_mv_A_20to25us settle_mv_C_20to25us settle_mv_F_20to25us
print cm_err_mv_A cm_err_mv_C i_five_carriers_ua
.endc
.end
