* ---------------------------------------------------------------------------------------------------------------
* fb_chopper.sp: CH_fb's sense resistors, sense-line time constant and gate on-resistance
* ---------------------------------------------------------------------------------------------------------------
* The fb_chopper cell, CHOP held in one state, both bridge outputs at one rail (0 or PVDD, the two states a PWM
* output dwells in); 100 uA forced through each path from FBP/FBN (into them at 0 V, out at PVDD), so each path's
* drop splits at the sense node: rsense = (V(sense) - V(OUT)) / I, the gate's Ron = (V(FB) - V(sense)) / I.
*   rsense: the sense resistor per side (three units in parallel), mean of both sides and rails;
*   chfb_ron: a CH_fb transmission gate alone, mean over the four gates and the two rails;
*   tsense: the sense line's RC, tau = Im(1 / H) / w with H = V(sense) / V(OUT) at 8 MHz (~1 / 2 pi tau),
*     mean of both rails;
*   chfb_sn0, chfb_sn1, chfb_sp0, chfb_sp1: dR/dVth of a gate (the FBP-OUTP gate, XN1P and XP1P) for its
*     nfet's and its pfet's threshold (delvto 10 mV up), at rail 0 and at PVDD, used to turn the drawn threshold
*     offsets into on-resistance offsets.
* Gates: CHOP = 1 (sel 1): FBP-OUTP (XN1P, XP1P), FBN-OUTN (XN1N, XP1N); CHOP = 0: FBP-OUTN (XN0P, XP0P), FBN-OUTP
* (XN0N, XP0N).
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b fb_chopper.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hv_inv.spice
.include ../../cells/hv_nand2.spice
.include ../../cells/hv_nor2.spice
.include ../../cells/hv_ls.spice
.include ../../cells/hv_uvlo.spice
.include ../../cells/hv_lvinv.spice
.include ../../cells/hv_lvnand2.spice
.include ../../cells/fb_chopper.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VPVDD PVDD 0 {pvdd}
VEN EN 0 {vdd}
VSEL sel 0 1
BCHOP CHOP 0 V = v(sel)*v(avdd)
XFB CHOP EN OUTP OUTN FBP FBN CHOPLV CHOPLVB AVDD 0 PVDD 0 fb_chopper
VS s 0 0
BOP opx 0 V = v(s)*v(pvdd)
VOP OUTP opx dc 0 ac 1
BON onx 0 V = v(s)*v(pvdd)
VON OUTN onx dc 0 ac 0
BIP 0 FBP I = 100u*(1 - 2*v(s))
BIN 0 FBN I = 100u*(1 - 2*v(s))
.control
set num_threads=1
* CHOP = 1 at rail 0 and at PVDD: gates FBP-OUTP (g1) and FBN-OUTN (g2), tsense on the P line
op
let i = 100u
let g1a = (v(fbp) - v(xfb.outps))/i
let g2a = (v(fbn) - v(xfb.outns))/i
let spa = (v(xfb.outps) - v(outp))/i
let sna = (v(xfb.outns) - v(outn))/i
print g1a g2a spa sna
ac lin 1 8meg 8meg
let h = v(xfb.outps)/v(outp)
let ta = imag(1/h)/(2*pi*8e6)
alter VS dc = 1
op
let i = -100u
let g1b = (v(fbp) - v(xfb.outps))/i
let g2b = (v(fbn) - v(xfb.outns))/i
let spb = (v(xfb.outps) - v(outp))/i
let snb = (v(xfb.outns) - v(outn))/i
print g1b g2b spb snb
ac lin 1 8meg 8meg
let h = v(xfb.outps)/v(outp)
let tb = imag(1/h)/(2*pi*8e6)
* CHOP = 0: gates FBP-OUTN (g3) and FBN-OUTP (g4)
alter VSEL dc = 0
alter VS dc = 0
op
let i = 100u
let g3a = (v(fbp) - v(xfb.outns))/i
let g4a = (v(fbn) - v(xfb.outps))/i
let spc = (v(xfb.outps) - v(outp))/i
let snc = (v(xfb.outns) - v(outn))/i
print g3a g4a spc snc
alter VS dc = 1
op
let i = -100u
let g3b = (v(fbp) - v(xfb.outns))/i
let g4b = (v(fbn) - v(xfb.outps))/i
let spd = (v(xfb.outps) - v(outp))/i
let snd = (v(xfb.outns) - v(outn))/i
print g3b g4b spd snd
let rsense = (op1.spa + op1.sna + op2.spb + op2.snb + op3.spc + op3.snc + spd + snd)/8
let chfb_ron = (op1.g1a + op1.g2a + op2.g1b + op2.g2b + op3.g3a + op3.g4a + g3b + g4b)/8
let tsense = (ac1.ta + ac2.tb)/2
print rsense
print chfb_ron
print tsense
* dR/dVth of gate g1 (CHOP = 1): its nfet, then its pfet, 10 mV each, at both rails
alter VSEL dc = 1
let dn = @m.xfb.xn1p.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let dp = @m.xfb.xp1p.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let d = dn + 0.01
alter @m.xfb.xn1p.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d
alter VS dc = 0
op
let n0 = (v(fbp) - v(xfb.outps))/100u
alter VS dc = 1
op
let n1 = (v(fbp) - v(xfb.outps))/(-100u)
alter @m.xfb.xn1p.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&op4.dn
let d = op4.dp + 0.01
alter @m.xfb.xp1p.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d
alter VS dc = 0
op
let p0 = (v(fbp) - v(xfb.outps))/100u
alter VS dc = 1
op
let p1 = (v(fbp) - v(xfb.outps))/(-100u)
let chfb_sn0 = (op5.n0 - op1.g1a)/0.01
let chfb_sn1 = (op6.n1 - op2.g1b)/0.01
let chfb_sp0 = (op7.p0 - op1.g1a)/0.01
let chfb_sp1 = (p1 - op2.g1b)/0.01
print chfb_sn0
print chfb_sn1
print chfb_sp0
print chfb_sp1
.endc
.end
