* ---------------------------------------------------------------------------------------------------------------
* hbridge.sp: the bridge's delays, dead time, on-resistances and body-diode drop
* ---------------------------------------------------------------------------------------------------------------
* The hbridge cell with an ideal 2.1 MHz PWM (AVDD swing, 100 ps edges; PWMB its complement), EN = 1, into
* 8 ohm + 44 uH from OUTP to OUTN, 1 pF on each output (the pads' wire in jurlo.spice), PVDD and PGND through
* 50 mohm. The duty is set for a mean coil current of 0.35 A (the 0.5 W peak) and the coil is pre-charged as in
* benches/blk/hb_tran.sp: a series source holds the period-start current in the operating point and steps to
* 0 V within 1 ns. The current flows out of OUTP and into OUTN, so OUTP's dead times sit on the low side's
* body diode (its rising edge hard-switched), OUTN's on the high side's (its falling edge hard-switched).
* Measured over the third period:
*   hb_td_r, hb_td_f: PWM at mid-swing to OUTP at PVDD/2, rising and falling; hb_skew_n: OUTN's mean delay (from
*     PWMB) less OUTP's;
*   hb_dead: both power devices off, per edge: from the outgoing device's gate crossing its threshold (the
*     operating point's vth of an on device) to the incoming one's, the mean of both edges of both legs;
*   hb_ron_p, hb_ron_n: from the output's drop against its supply pin at 0.35 A, in the middle of each phase,
*     forward and reverse current averaged;
*   hb_vd: the body diode's drop at 0.35 A, the mean over a hard-switched dead time (OUTP below PGND, OUTN above
*     PVDD), the two averaged;
*   hb_toff_r, hb_ton_r, hb_toff_f, hb_ton_f: PWM at mid-swing to OUTP's outgoing and incoming gate crossings, for
*     a rising and a falling output (hb_ton_r - hb_toff_r is that edge's dead time).
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b hbridge.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hv_inv.spice
.include ../../cells/hv_nand2.spice
.include ../../cells/hv_nor2.spice
.include ../../cells/hv_ls.spice
.include ../../cells/hv_uvlo.spice
.include ../../cells/hv_lvinv.spice
.include ../../cells/hv_lvnand2.spice
.include ../../cells/hbridge.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param per={1/2.1e6} iload=0.35
.param duty={0.5 + iload*8.91/(2*pvdd)}
* coil current at a period start (the ripple's minimum) and the series source that holds it at t = 0
.param i0={(2*duty-1)*pvdd/8.91 - 0.5*(pvdd*(1-abs(2*duty-1)))*duty*per/44e-6}
.param vb0={pvdd - 8.91*i0}
VAVDD AVDD 0 {vdd}
VPVDD pvdds 0 {pvdd}
RPV pvdds PVDD 0.05
RPG PGND 0 0.05
VEN EN 0 {vdd}
VPWM PWM 0 pulse({vdd} 0 {duty*per} 100p 100p {(1-duty)*per-100p} {per})
VPWMB PWMB 0 pulse(0 {vdd} {duty*per} 100p 100p {(1-duty)*per-100p} {per})
XHB PWM PWMB EN OUTP OUTN AVDD 0 PVDD PGND hbridge
COP OUTP PGND 1p
CON OUTN PGND 1p
RL OUTP l1 8
LL l1 l2 44u
VB l2 OUTN pwl(0 {vb0} 1n 0)
.control
set num_threads=1
option method=gear
save v(PWM) v(PWMB) v(OUTP) v(OUTN) v(PVDD) v(PGND) v(AVDD) i(VB)
+ v(xhb.xlp.GP) v(xhb.xlp.GN) v(xhb.xln.GP) v(xhb.xln.GN)
op
let vtn = @m.xhb.xln.xmn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vtp = @m.xhb.xlp.xmp.msky130_fd_pr__pfet_g5v0d10v5[vth]
print vtn
print vtp
tran 50p 1.5u 0 0.2n
let vtn = op1.vtn
let vtp = op1.vtp
let per = 1/2.1e6
let t0 = 2*per
let vh = mean(v(AVDD))/2
let ph = mean(v(PVDD))/2
let vgp = mean(v(PVDD)) - vtp
* PWM falls at t0 + duty per: find it, then the phases' middles
meas tran tpr when v(PWM)=$&vh rise=1 td=$&t0
meas tran tpf when v(PWM)=$&vh fall=1 td=$&t0
let tmh = (t0 + tpf)/2
let tml = (tpf + t0 + per)/2
meas tran td_r_p trig v(PWM) val=$&vh rise=1 td=$&t0 targ v(OUTP) val=$&ph rise=1 td=$&t0
meas tran td_f_p trig v(PWM) val=$&vh fall=1 td=$&t0 targ v(OUTP) val=$&ph fall=1 td=$&t0
meas tran td_r_n trig v(PWMB) val=$&vh rise=1 td=$&t0 targ v(OUTN) val=$&ph rise=1 td=$&t0
meas tran td_f_n trig v(PWMB) val=$&vh fall=1 td=$&t0 targ v(OUTN) val=$&ph fall=1 td=$&t0
* gate threshold crossings: GN (low side) at vtn, GP (high side) at PVDD - vtp
meas tran gn_off_p when v(xhb.xlp.GN)=$&vtn fall=1 td=$&t0
meas tran gp_on_p when v(xhb.xlp.GP)=$&vgp fall=1 td=$&t0
meas tran gp_off_p when v(xhb.xlp.GP)=$&vgp rise=1 td=$&t0
meas tran gn_on_p when v(xhb.xlp.GN)=$&vtn rise=1 td=$&t0
meas tran gn_off_n when v(xhb.xln.GN)=$&vtn fall=1 td=$&t0
meas tran gp_on_n when v(xhb.xln.GP)=$&vgp fall=1 td=$&t0
meas tran gp_off_n when v(xhb.xln.GP)=$&vgp rise=1 td=$&t0
meas tran gn_on_n when v(xhb.xln.GN)=$&vtn rise=1 td=$&t0
let dead_r_p = gp_on_p - gn_off_p
let dead_f_p = gn_on_p - gp_off_p
let dead_r_n = gp_on_n - gn_off_n
let dead_f_n = gn_on_n - gp_off_n
* the body diodes over the hard-switched dead times: OUTP's rising edge, OUTN's falling edge
let vdn = v(PGND) - v(OUTP)
let vdp = v(OUTN) - v(PVDD)
meas tran hb_vd_n avg vdn from=$&gn_off_p to=$&gp_on_p
meas tran hb_vd_p avg vdp from=$&gp_off_n to=$&gn_on_n
meas tran i_dp find i(VB) at=$&gp_on_p
meas tran i_dn find i(VB) at=$&gn_on_n
* OUTP's gate crossings from PWM's
let hb_toff_r = gn_off_p - tpr
let hb_ton_r = gp_on_p - tpr
let hb_toff_f = gp_off_p - tpf
let hb_ton_f = gn_on_p - tpf
* on-resistances in the middle of each phase
meas tran ih find i(VB) at=$&tmh
meas tran il find i(VB) at=$&tml
meas tran oph find v(OUTP) at=$&tmh
meas tran onh find v(OUTN) at=$&tmh
meas tran opl find v(OUTP) at=$&tml
meas tran onl find v(OUTN) at=$&tml
meas tran pvh find v(PVDD) at=$&tmh
meas tran pgh find v(PGND) at=$&tmh
meas tran pvl find v(PVDD) at=$&tml
meas tran pgl find v(PGND) at=$&tml
let hb_ron_p = ((pvh - oph)/ih + (onl - pvl)/il)/2
let hb_ron_n = ((onh - pgh)/ih + (pgl - opl)/il)/2
let hb_td_r = td_r_p
let hb_td_f = td_f_p
let hb_skew_n = (td_r_n + td_f_n)/2 - (td_r_p + td_f_p)/2
let hb_dead = (dead_r_p + dead_f_p + dead_r_n + dead_f_n)/4
let hb_vd = (hb_vd_n + hb_vd_p)/2
print ih
print il
print i_dp
print i_dn
print td_r_n
print td_f_n
print dead_r_p
print dead_f_p
print dead_r_n
print dead_f_n
print hb_vd_n
print hb_vd_p
print hb_td_r
print hb_td_f
print hb_skew_n
print hb_dead
print hb_ron_p
print hb_ron_n
print hb_vd
print hb_toff_r
print hb_ton_r
print hb_toff_f
print hb_ton_f
.endc
.end
