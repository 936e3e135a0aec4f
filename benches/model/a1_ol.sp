* ---------------------------------------------------------------------------------------------------------------
* a1_ol.sp: A1's open-loop gain and unity-gain frequency, loaded as in place
* ---------------------------------------------------------------------------------------------------------------
* a1_ota with a1_cmfb as in a1_core, chopper static (CHOP = 0), IB and VCM from the bias cell. Loads on each output
* as in place: C1 (a1_core's XC1P) to the input's common level, which is an AC ground once the loop is open, and
* A2's R2 (its XR2P) to A2's virtual ground at VCM. Input common mode at X's level, 0.8 x 0.9 V + 0.1 PVDD.
* Stand-ins where .ac has no operating point (as benches/a1_cmrr.sp): the SC CMFB's VCTRL gets its DC through
* 1 Gohm from a copy of its steady state (CLK held high: CS across CC); a servo with a ~0.2 uHz pole holds the
* differential DC, so the gain is open-loop from 1 Hz up.
* Prints a1_a0 (V/V, at 1 Hz), a1_gbw (Hz, |A| = 1), and the small-signal gm of the input pair (M1, M2), the PMOS
* sources (MP1, MP2) and the NMOS sinks (MN1, MN2), which refer their threshold mismatch to A1's input; and, to
* check that reference, this deck's own offset a1_vos_ol (INP - INN at zero output: the servo's) beside those
* devices' drawn delvto.
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b a1_ol.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/a1_ota.spice
.include ../../cells/a1_cmfb.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param vicm={0.72 + 0.1*pvdd}
VAVDD AVDD 0 {vdd}
VCLK CLKH 0 {vdd}
VEN EN 0 {vdd}
VCH CHOP 0 0
VCHB CHOPB 0 {vdd}
XB ib_a1 ib_a2 ib_cmp ib_tri vcm AVDD 0 bias
* inputs: common mode, half the test signal each, less half the servo each
VAC ac 0 dc 0 ac 1
EIP inp 0 value={vicm + 0.5*v(ac) - 0.5*v(srv)}
EIN inn 0 value={vicm - 0.5*v(ac) + 0.5*v(srv)}
GSRV 0 srv value={v(o1p)-v(o1n)}
RSRV srv 0 1
CSRV srv 0 1e6
XOTA inp inn o1p o1n vctrl vbnr CHOP CHOPB ib_a1 AVDD 0 a1_ota
XCMFB o1p o1n vctrl vcm vbnr CLKH EN AVDD 0 a1_cmfb
EDC vdct 0 value={v(vbnr) + (v(o1p) + v(o1n))/2 - v(vcm)}
RDC vdct vctrl 1e9
* C1 to the input's level, R2 to VCM
VS vs 0 {vicm}
XC1P o1p vs sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XC1N o1n vs sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XR2P o1p vcm 0 sky130_fd_pr__res_high_po w=1 l=307
XR2N o1n vcm 0 sky130_fd_pr__res_high_po w=1 l=307
.control
set num_threads=1
op
let vocm = (v(o1p) + v(o1n))/2 - v(vcm)
print vocm
let a1_gm_m1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let a1_gm_m2 = @m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let a1_gm_mp1 = @m.xota.xmp1.msky130_fd_pr__pfet_01v8[gm]
let a1_gm_mp2 = @m.xota.xmp2.msky130_fd_pr__pfet_01v8[gm]
let a1_gm_mn1 = @m.xota.xmn1.msky130_fd_pr__nfet_01v8[gm]
let a1_gm_mn2 = @m.xota.xmn2.msky130_fd_pr__nfet_01v8[gm]
print a1_gm_m1
print a1_gm_m2
print a1_gm_mp1
print a1_gm_mp2
print a1_gm_mn1
print a1_gm_mn2
let a1_vos_ol = -v(srv)
print a1_vos_ol
print @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]
print @m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto]
print @m.xota.xmp1.msky130_fd_pr__pfet_01v8[delvto]
print @m.xota.xmp2.msky130_fd_pr__pfet_01v8[delvto]
print @m.xota.xmn1.msky130_fd_pr__nfet_01v8[delvto]
print @m.xota.xmn2.msky130_fd_pr__nfet_01v8[delvto]
ac dec 20 1 1g
let a = v(o1p) - v(o1n)
let adb = db(a)
meas ac a0_db find adb at=1
meas ac a1_gbw when adb=0
let a1_a0 = 10^(a0_db/20)
print a1_a0
print a1_gbw
.endc
.end
