* carrier_mc: Jurlo carrier's differential mean with the kit's mismatch (row carrier_mean, R10).
*   One mismatch sample a run: the _mm library sections set MC_MM_SWITCH = 1, and .option seed picks the
*   sample (fixed seeds). Edit the three marked lines for the other samples: tt_mm 27 C 1.8 V (seeds 1-4),
*   ss_mm 85 C 1.7 V (ss_hot), ss_mm -40 C 1.7 V (ss_cold), ff_mm -40 C 1.9 V (ff_cold).
*   CLK 2.1 MHz, RST_N released at 0.595 us, each output loaded by 200 kohm to VCM (the comparator's
*   sums). Prints the mean of TRIP - TRIN over the carrier period ending at 25 us (limit 1 mV), the
*   previous period's mean (their difference is the numerical window jitter, ~0.2 mV at a 0.25 ns step),
*   the peak differential amplitude and the supply current.
* run: cd benches/blk && ngspice -b carrier_mc.sp   (this folder's .spiceinit: one thread, hsa binning)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
* (marked) sample
.option seed=1
.include ../../cells/carrier.spice
* (marked) temperature and supply
.temp 27
.param vdd=1.8 pvdd=5.0
.param tclk={1/2.1e6}
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
VR RN 0 PWL(0 0 0.595u 0 0.5951u {vdd})
IIB AVDD IB 10u
X1 CLK RN TP TN VCMX IB AVDD 0 carrier
RLP TP VCMX 200k
RLN TN VCMX 200k
.control
set num_threads=1
save TP TN VCMX i(VAVDD)
tran 0.25n 25.01u 0 0.25n
let d = v(TP)-v(TN)
meas tran m avg d from=24.52381u to=25u
meas tran mprev avg d from=24.047619u to=24.52381u
meas tran pp pp d from=24.52381u to=25u
meas tran iavg avg i(VAVDD) from=24.52381u to=25u
let tri_dmean_mv = m*1000
let tri_dmean_prev_mv = mprev*1000
let amp_pk_v = pp/2
let i_ua = -iavg*1e6
print tri_dmean_mv tri_dmean_prev_mv amp_pk_v i_ua
.endc
.end
