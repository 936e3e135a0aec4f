* ---------------------------------------------------------------------------------------------------------------
* a1_noise.sp: input-referred noise of CH_in, R_IN, R_FB, CH_vir and A1
* ---------------------------------------------------------------------------------------------------------------
* a1_core's input network and A1 with the choppers static (CHOP = 0), fed by ideal sources at INP/INN: R_IN and R_FB
* as a1_res units (res_high_po, which makes thermal noise), R_FB's far ends at PVDD/2, A1 (a1_ota, a1_cmfb) with C1
* (XC1P) and A2's R2 as a noiseless 100 kohm to VCM (its noise is A2's). IB and VCM from the bias cell. CH_in and
* CH_vir are resistors of their running on-resistance (30 and 170 ohm): a bootstrapped switch cannot be biased in
* an operating point (its gate sits at ~AVDD, a1_bsw, off for X at 1.2 V); their thermal noise is under 1 % of
* R_IN's. The test input VIN is the differential INP - INN, so inoise_spectrum is the density
* referred to the amplifier's input. Stand-ins as benches/a1_cmrr.sp (noiseless): VCTRL's DC through 1 Gohm, a
* DC-only differential loop that holds O1 (1 MH / 1 F, far below 1 kHz).
* A1 is chopped at fch = 100 kHz in the circuit: its flicker noise moves to the odd harmonics, and the band sees the
* spectrum folded down, S_ch(f) = sum over odd n of 4/(n pi)^2 (S(n fch - f) + S(n fch + f)). Prints a1_en_static
* (V/sqrt(Hz) at 1 kHz, choppers static, flicker included) and a1_en (the folded sum at 1 kHz over n = 1..15, the
* rest of the sum, 2.5 % of the weight, taken at n = 15's density); and a1_res_tnoise, an a1_res unit's noise
* temperature (onoise x inoise / 4 k, in K), which tools/model_params.py checks against the run's temperature.
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b a1_noise.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/a1_res.spice
.include ../../cells/a1_ota.spice
.include ../../cells/a1_cmfb.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VCLK CLKH 0 {vdd}
VEN EN 0 {vdd}
VCH CHOP 0 0
VCHB CHOPB 0 {vdd}
XB ib_a1 ib_a2 ib_cmp ib_tri vcm AVDD 0 bias
* the differential input: INP - INN = v(vin)
VIN vin 0 dc 0 ac 1
EIP inp 0 value={0.9 + 0.5*v(vin)}
EIN inn 0 value={0.9 - 0.5*v(vin)}
RCIP inp rp 30
RCIN inn rn 30
XRIP1 rp nip 0 a1_res
XRIP2 nip xp 0 a1_res
XRIN1 rn nin 0 a1_res
XRIN2 nin xn 0 a1_res
XRFP1 fbp nfp1 0 a1_res
XRFP2 nfp1 nfp2 0 a1_res
XRFP3 nfp2 nfp3 0 a1_res
XRFP4 nfp3 nfp4 0 a1_res
XRFP5 nfp4 nfp5 0 a1_res
XRFP6 nfp5 nfp6 0 a1_res
XRFP7 nfp6 nfp7 0 a1_res
XRFP8 nfp7 xp 0 a1_res
XRFN1 fbn nfn1 0 a1_res
XRFN2 nfn1 nfn2 0 a1_res
XRFN3 nfn2 nfn3 0 a1_res
XRFN4 nfn3 nfn4 0 a1_res
XRFN5 nfn4 nfn5 0 a1_res
XRFN6 nfn5 nfn6 0 a1_res
XRFN7 nfn6 nfn7 0 a1_res
XRFN8 nfn7 xn 0 a1_res
RCVP xp sp 170
RCVN xn sn 170
XOTA sn sp o1p o1n vctrl vbnr CHOP CHOPB ib_a1 AVDD 0 a1_ota
XC1P sp o1p sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XC1N sn o1n sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XCMFB o1p o1n vctrl vcm vbnr CLKH EN AVDD 0 a1_cmfb
EDC vdct 0 value={v(vbnr) + (v(o1p) + v(o1n))/2 - v(vcm)}
RDC vdct vctrl 1e9 noisy=0
R2P o1p vcm 100k noisy=0
R2N o1n vcm 100k noisy=0
* R_FB's far ends at PVDD/2, and the DC-only differential loop (O1P up -> FBP up -> O1P down)
LDP o1p dp 1e6
CDP dp 0 1
LDN o1n dn 1e6
CDN dn 0 1
EFBP fbp 0 value={pvdd/2 + 0.5*(v(dp) - v(dn))}
EFBN fbn 0 value={pvdd/2 - 0.5*(v(dp) - v(dn))}
* res_high_po's noise: one a1_res unit fed by a test current, its noise temperature onoise x inoise / 4 k
ITN 0 nt dc 0 ac 1
XRT nt 0 0 a1_res
.control
set num_threads=1
op
* 1 kHz and n fch -+ 1 kHz (fch = 2.1 MHz / 21 = 100 kHz): on a 2 kHz grid from 1 kHz, points 50 n - 1 and 50 n
noise v(o1p,o1n) vin lin 751 1e3 1501e3
setplot noise1
let sn = inoise_spectrum^2
let a1_en_static = inoise_spectrum[0]
print a1_en_static
let s2 = 0
let wsum = 0
foreach n 1 3 5 7 9 11 13 15
  let w = 4/(($n*pi)^2)
  let ia = 50*$n - 1
  let ib = 50*$n
  let s2 = s2 + w*(sn[ia] + sn[ib])
  let wsum = wsum + 2*w
end
let a1_en = sqrt(s2 + (1 - wsum)*(sn[ia] + sn[ib])/2)
print a1_en
* res_high_po's noise: one a1_res unit fed by a test current, its noise temperature onoise x inoise / 4 k
noise v(nt) itn lin 2 1e3 2e3
setplot noise3
let a1_res_tnoise = onoise_spectrum[0] * inoise_spectrum[0] / (4 * 1.380649e-23)
print a1_res_tnoise
.endc
.end
