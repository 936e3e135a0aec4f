* a1: a1_core alone (signoff/a1.toml), as drawn: its closed-loop gain at 20 kHz with R_FB fed back from its own
* outputs. The feedback passes an ideal fb_chopper (CHOP = 0: FBP = O1P, FBN = O1N; CHOP = 1: crossed), so that
* a1_core is an inverting lossy integrator: O1d/INd = -(R_FB/R_IN) / (1 + j 2pi f R_FB C1), 4 at DC with its pole
* at ~79 kHz: 11.74 dB at 20 kHz with the 100 ohm sources and CH_in's ~30 ohm in series with R_IN. The figure
* carries the layout's loads on X, S and O1 and C1 as drawn.
* 0.1 V peak differential in (O1 swings +-0.19 V a side about VCM); CLK 2.1 MHz; CHOP 100 kHz on CLK edges;
* EN rises after 4 CLK periods. The amplitudes are correlations over 10-60 us (one tone period, five chop periods).
.include ../cells/a1_bsw.spice
.include ../cells/a1_chin.spice
.include ../cells/a1_chvir.spice
.include ../cells/a1_res.spice
.include ../cells/a1_ota.spice
.include ../cells/a1_cmfb.spice
.include ../cells/a1_core.spice
.param tclk={1/2.1e6} vin=0.1 fin=20e3
VDD AVDD 0 {vdd}
VCMS VCM 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
VCH CHOP 0 PULSE(0 {vdd} 5u 100p 100p {5u-100p} 10u)
VCHB CHOPB 0 PULSE({vdd} 0 5u 100p 100p {5u-100p} 10u)
VEN EN 0 PWL(0 0 {4*tclk} 0 {4*tclk+100p} {vdd})
IIB AVDD IB 10u
VIP IPS 0 SIN(0.9 {vin/2} {fin})
VIN INS 0 SIN(0.9 {-vin/2} {fin})
RSP IPS IP 100
RSN INS IN 100
XDUT IP IN FBP FBN O1P O1N CHOP CHOPB EN CLK IB VCM AVDD 0 a1_core
BFP FBP 0 V={v(chop)>0.9 ? v(o1n) : v(o1p)}
BFN FBN 0 V={v(chop)>0.9 ? v(o1p) : v(o1n)}
* correlations for the 20 kHz amplitudes
BIS IS 0 V={(v(ips)-v(ins))*sin(2*3.14159265*fin*time)}
BIC IC 0 V={(v(ips)-v(ins))*cos(2*3.14159265*fin*time)}
BOS OS 0 V={(v(o1p)-v(o1n))*sin(2*3.14159265*fin*time)}
BOC OC 0 V={(v(o1p)-v(o1n))*cos(2*3.14159265*fin*time)}
.save v(o1p) v(o1n) v(vcm) v(is) v(ic) v(os) v(oc)
.control
tran 2n 60u 0 5n
meas tran ps integ v(os) from=10u to=60u
meas tran pc integ v(oc) from=10u to=60u
meas tran qs integ v(is) from=10u to=60u
meas tran qc integ v(ic) from=10u to=60u
let gain_db = 20*log10(sqrt(ps^2+pc^2)/sqrt(qs^2+qc^2))
echo "gain_20k_db = $&gain_db"
let o1cm = (v(o1p)+v(o1n))/2
meas tran cm_avg avg o1cm from=10u to=60u
meas tran vcm_avg avg v(vcm) from=10u to=60u
let cm_err_mv = 1000*abs(cm_avg - vcm_avg)
echo "o1_cm_error_mv = $&cm_err_mv"
quit
.endc
.end
