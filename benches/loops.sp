* loops: stability of the three feedback loops, by .ac loop gains on the transistor circuits (one deck, three
* independent circuits sharing the supplies). Each loop is broken with a large L (DC closed) and the test
* signal is applied through a large C (A1's CM loop: an ideal source, see there); T = -V(return)/V(injected side);
* pm = 180 + phase(T) at |T| = 1.
*   pm_a1_cmfb_deg: A1's common-mode loop, the lower margin of the SC CMFB's two phases held still (P2, CLK = 1:
*     CS across CC; P1, CLK = 0: CC alone), broken between a1_cmfb's VCTRL and a1_ota's VCTRL input with the
*     sink gates' load on the return side (review D2: a replica of the sinks there). A1's CM load as in a1_core.
*   pm_a2_deg: A2 as the second integrator in place (a2_fb's R2, Rz, C2 with the real comparator's summing
*     resistors on its outputs), broken at a2_ota's gates.
*   pm_mod_deg: the PWM loop: the transistor loop filter (A1 network with C1, A2) times the modulator gain
*     K = PVDD / V_tri,pk with the comparator-to-bridge delay t_pwm, both measured first in this deck by a
*     transient of the real carrier, comparator and bridge (O2 at VCM), broken at the feedback (FBP/FBN).
*   mod_loopgain_1k_db, mod_loopgain_217_db, mod_loopgain_20k_db: the same loop's gain at 1 kHz, 217 Hz and
*     20 kHz (review D7: A1's gain in place, 42 dB with A2's R2 on it, flattens the first integrator below
*     ~0.6 kHz; these show what is left for THD+N at 1 kHz and PSRR at 217 Hz). C1 as a1_core draws it.
* Stand-ins where .ac has no operating point: the bootstrapped switches CH_in and CH_vir have none with their
* clocks held, so resistors of their largest on-resistance (benches/blk/a1_ron.sp: 30 ohm + the 100 ohm source,
* 180 ohm) take their place; the SC CMFB's floating VCTRL gets its steady state through 1 Gohm (its pole with
* ~1 pF is near 160 Hz, under 1 % of the capacitive path from 10 kHz up); 1 Gohm across each C2 fixes A2's DC
* point in its own loop. The modulator's bridge is an ideal differential source K * v(O2P, O2N) behind an ideal
* delay line of t_pwm. AVDD from {vdd}, PVDD from {pvdd}.
* The transient that measures K and t_pwm runs first, with the three .ac circuits unpowered (aon = 0: every
* source of theirs is scaled by it, so they sit at zero and cost the transient nothing); then aon = 1, K and
* t_pwm are set from the measurement, and the operating point and .ac follow.
.include ../cells/a1_core.spice
.param kmod=10 tdel=30n aon=0
VAVDD AVDD 0 {vdd*aon}
VPVDD PVDD 0 {pvdd*aon}
VCMS VCMX 0 {vdd/2*aon}
VCLKH CLKH 0 {vdd*aon}
VCLKL CLKL 0 0
VEN EN 0 {vdd*aon}
VCH CHOP 0 0
VCHB CHOPB 0 {vdd*aon}

*** 1. A1's common-mode loop, CLK = 1 (phase P2: CS across CC)
IIBC AVDD c_ib {10u*aon}
VINC c_ins 0 {0.9*aon}
VFBC c_fb 0 {pvdd/2*aon}
RCSP c_ins c_rp 130
RCSN c_ins c_rn 130
XC_RIP1 c_rp c_nip 0 a1_res
XC_RIP2 c_nip c_xp 0 a1_res
XC_RIN1 c_rn c_nin 0 a1_res
XC_RIN2 c_nin c_xn 0 a1_res
XC_RFP1 c_fb c_fp1 0 a1_res
XC_RFP2 c_fp1 c_fp2 0 a1_res
XC_RFP3 c_fp2 c_fp3 0 a1_res
XC_RFP4 c_fp3 c_fp4 0 a1_res
XC_RFP5 c_fp4 c_fp5 0 a1_res
XC_RFP6 c_fp5 c_fp6 0 a1_res
XC_RFP7 c_fp6 c_fp7 0 a1_res
XC_RFP8 c_fp7 c_xp 0 a1_res
XC_RFN1 c_fb c_fn1 0 a1_res
XC_RFN2 c_fn1 c_fn2 0 a1_res
XC_RFN3 c_fn2 c_fn3 0 a1_res
XC_RFN4 c_fn3 c_fn4 0 a1_res
XC_RFN5 c_fn4 c_fn5 0 a1_res
XC_RFN6 c_fn5 c_fn6 0 a1_res
XC_RFN7 c_fn6 c_fn7 0 a1_res
XC_RFN8 c_fn7 c_xn 0 a1_res
* estimated wire loads, as in a1_core
CC_WXP c_xp 0 40f
CC_WXN c_xn 0 40f
CC_WSP c_sp 0 40f
CC_WSN c_sn 0 40f
RC_VP c_xp c_sp 180
RC_VN c_xn c_sn 180
XC_OTA c_sn c_sp c_o1p c_o1n c_vctrla c_vbnr CHOP CHOPB c_ib AVDD 0 a1_ota
XC_C1P c_sp c_o1p sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XC_C1N c_sn c_o1n sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XC_CMFB c_o1p c_o1n c_vctrlr VCMX c_vbnr CLKH EN AVDD 0 a1_cmfb
* A2's input in place and the O1 route
RC_2P c_o1p VCMX 100k
RC_2N c_o1n VCMX 100k
CC_WOP c_o1p 0 100f
CC_WON c_o1n 0 100f
RC_LP c_vctrlr c_lp 1Meg
CC_LP c_lp 0 1u
EC_BRK c_vctrla c_inj c_lp 0 1
VC_INJ c_inj 0 0 AC 1
* The break: the sink gates are driven by an ideal source, the return's DC (through 1 Mohm and 1 uF, a 0.16 Hz
* low-pass) plus the test signal; a 1 kF coupling cap and a 1 MH choke here made the .ac matrix ill-conditioned
* (admittances of 1e12 S beside the gates' 1e-4 S at 190 MHz), and some corners read a loop gain rising to
* 260 dB. The 1 Mohm loads the return only below ~1 MHz (there |T| dips under 1 and rises again), far under the
* crossing near 190 MHz, which the margin takes: the last falling crossing.
* review D2: the OTA's sink gates (XMN1, XMN2 of a1_ota, W 16 L 1 nf 4 each, ~0.2 pF with their Miller part)
* load the CMFB's output, so that load belongs on the return side: a replica of the two sinks on c_vctrlr,
* their drains held by followers at the real sinks' drains (J1, J2: through the sink chopper's ~60 ohm to the
* cascodes' low-impedance sources), while the injected side drives the real sinks. (Followers at K1, K2, the far
* side of the sink chopper, also gave that wrong solution at some corners.)
XC_RS1 c_k1r c_vctrlr 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XC_RS2 c_k2r c_vctrlr 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
EC_K1 c_k1r 0 xc_ota.j1 0 1
EC_K2 c_k2r 0 xc_ota.j2 0 1
EC_DC c_vdct 0 value={v(c_vbnr) + (v(c_o1p)+v(c_o1n))/2 - v(vcmx)}
RC_DC c_vdct c_vctrlr 1e9

*** 1b. the same loop with CLK = 0 (phase P1: CS charged to VCM - VBNR, off the loop; only CC feeds back)
IIBD AVDD d_ib {10u*aon}
VIND d_ins 0 {0.9*aon}
VFBD d_fb 0 {pvdd/2*aon}
RDSP d_ins d_rp 130
RDSN d_ins d_rn 130
XD_RIP1 d_rp d_nip 0 a1_res
XD_RIP2 d_nip d_xp 0 a1_res
XD_RIN1 d_rn d_nin 0 a1_res
XD_RIN2 d_nin d_xn 0 a1_res
XD_RFP1 d_fb d_fp1 0 a1_res
XD_RFP2 d_fp1 d_fp2 0 a1_res
XD_RFP3 d_fp2 d_fp3 0 a1_res
XD_RFP4 d_fp3 d_fp4 0 a1_res
XD_RFP5 d_fp4 d_fp5 0 a1_res
XD_RFP6 d_fp5 d_fp6 0 a1_res
XD_RFP7 d_fp6 d_fp7 0 a1_res
XD_RFP8 d_fp7 d_xp 0 a1_res
XD_RFN1 d_fb d_fn1 0 a1_res
XD_RFN2 d_fn1 d_fn2 0 a1_res
XD_RFN3 d_fn2 d_fn3 0 a1_res
XD_RFN4 d_fn3 d_fn4 0 a1_res
XD_RFN5 d_fn4 d_fn5 0 a1_res
XD_RFN6 d_fn5 d_fn6 0 a1_res
XD_RFN7 d_fn6 d_fn7 0 a1_res
XD_RFN8 d_fn7 d_xn 0 a1_res
CD_WXP d_xp 0 40f
CD_WXN d_xn 0 40f
CD_WSP d_sp 0 40f
CD_WSN d_sn 0 40f
RD_VP d_xp d_sp 180
RD_VN d_xn d_sn 180
XD_OTA d_sn d_sp d_o1p d_o1n d_vctrla d_vbnr CHOP CHOPB d_ib AVDD 0 a1_ota
XD_C1P d_sp d_o1p sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XD_C1N d_sn d_o1n sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XD_CMFB d_o1p d_o1n d_vctrlr VCMX d_vbnr CLKL EN AVDD 0 a1_cmfb
RD_2P d_o1p VCMX 100k
RD_2N d_o1n VCMX 100k
CD_WOP d_o1p 0 100f
CD_WON d_o1n 0 100f
RD_LP d_vctrlr d_lp 1Meg
CD_LP d_lp 0 1u
ED_BRK d_vctrla d_inj d_lp 0 1
VD_INJ d_inj 0 0 AC 1
XD_RS1 d_k1r d_vctrlr 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XD_RS2 d_k2r d_vctrlr 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
ED_K1 d_k1r 0 xd_ota.j1 0 1
ED_K2 d_k2r 0 xd_ota.j2 0 1
ED_DC d_vdct 0 value={v(d_vbnr) + (v(d_o1p)+v(d_o1n))/2 - v(vcmx)}
RD_DC d_vdct d_vctrlr 1e9

*** 2. A2 in place, broken at its OTA's gates
IIBB AVDD b_ib {10u*aon}
IIBBC AVDD b_ibc {10u*aon}
VB_O1P b_o1p 0 {vdd/2*aon}
VB_O1N b_o1n 0 {vdd/2*aon}
XB_FB b_o1p b_o1n b_o2p b_o2n b_vxpn b_vxnn EN AVDD 0 a2_fb
XB_OTA b_vxpg b_vxng b_o2p b_o2n b_ib VCMX AVDD 0 a2_ota
LB_BP b_vxpn b_vxpg 1G
LB_BN b_vxnn b_vxng 1G
* the network side keeps the pair's gate capacitance (Cgg 18.7 fF at the operating point)
CB_GP b_vxpn 0 19f
CB_GN b_vxnn 0 19f
CB_BP b_vxpg b_sp 1
CB_BN b_vxng b_sn 1
VB_SP b_sp 0 DC 0 AC 0.5
VB_SN b_sn 0 DC 0 AC -0.5
RB_DCP b_o2p b_vxnn 1G
RB_DCN b_o2n b_vxpn 1G
XB_CMP b_o2p b_o2n VCMX VCMX b_pwm b_pwmb b_ibc AVDD 0 comparator

*** 3. the PWM loop: A1 network + A2 (transistors), K and t_pwm, broken at the feedback
IIBM1 AVDD m_ib1 {10u*aon}
IIBM2 AVDD m_ib2 {10u*aon}
IIBM3 AVDD m_ib3 {10u*aon}
VINM m_ins 0 {0.9*aon}
RMSP m_ins m_rp 130
RMSN m_ins m_rn 130
XM_RIP1 m_rp m_nip 0 a1_res
XM_RIP2 m_nip m_xp 0 a1_res
XM_RIN1 m_rn m_nin 0 a1_res
XM_RIN2 m_nin m_xn 0 a1_res
XM_RFP1 m_fbp m_fp1 0 a1_res
XM_RFP2 m_fp1 m_fp2 0 a1_res
XM_RFP3 m_fp2 m_fp3 0 a1_res
XM_RFP4 m_fp3 m_fp4 0 a1_res
XM_RFP5 m_fp4 m_fp5 0 a1_res
XM_RFP6 m_fp5 m_fp6 0 a1_res
XM_RFP7 m_fp6 m_fp7 0 a1_res
XM_RFP8 m_fp7 m_xp 0 a1_res
XM_RFN1 m_fbn m_fn1 0 a1_res
XM_RFN2 m_fn1 m_fn2 0 a1_res
XM_RFN3 m_fn2 m_fn3 0 a1_res
XM_RFN4 m_fn3 m_fn4 0 a1_res
XM_RFN5 m_fn4 m_fn5 0 a1_res
XM_RFN6 m_fn5 m_fn6 0 a1_res
XM_RFN7 m_fn6 m_fn7 0 a1_res
XM_RFN8 m_fn7 m_xn 0 a1_res
CM_WXP m_xp 0 40f
CM_WXN m_xn 0 40f
CM_WSP m_sp 0 40f
CM_WSN m_sn 0 40f
CM_WFP m_fbp 0 50f
CM_WFN m_fbn 0 50f
RM_VP m_xp m_sp 180
RM_VN m_xn m_sn 180
XM_OTA m_sn m_sp m_o1p m_o1n m_vctrl m_vbnr CHOP CHOPB m_ib1 AVDD 0 a1_ota
XM_C1P m_sp m_o1p sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XM_C1N m_sn m_o1n sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XM_CMFB m_o1p m_o1n m_vctrl VCMX m_vbnr CLKH EN AVDD 0 a1_cmfb
EM_DC m_vdct 0 value={v(m_vbnr) + (v(m_o1p)+v(m_o1n))/2 - v(vcmx)}
RM_DC m_vdct m_vctrl 1e9
XM_A2 m_o1p m_o1n m_o2p m_o2n EN m_ib2 VCMX AVDD 0 a2
XM_CMP m_o2p m_o2n VCMX VCMX m_pwm m_pwmb m_ib3 AVDD 0 comparator
* the modulator and bridge: OUT_d = K v(O2P, O2N) after t_pwm; feedback crossed as fb_chopper does at CHOP = 0
EM_K m_kd 0 m_o2p m_o2n {kmod}
TM_D m_kd 0 m_dl 0 Z0=1k TD={tdel}
RM_T m_dl 0 1k
EM_OP m_outp 0 value={v(pvdd)/2 + v(m_dl)/2}
EM_ON m_outn 0 value={v(pvdd)/2 - v(m_dl)/2}
LM_BP m_outn m_fbp 1G
LM_BN m_outp m_fbn 1G
CM_BP m_fbp m_ip 1
CM_BN m_fbn m_in 1
VM_IP m_ip 0 DC 0 AC 0.5
VM_IN m_in 0 DC 0 AC -0.5

*** K and t_pwm: the real carrier, comparator and bridge, O2 at VCM (50 % duty), into the speaker load; the
*** carrier is reset until 0.6 us, as in the whole-circuit benches
VT_AVDD t_avdd 0 {vdd}
VT_PVDD t_pvdd 0 {pvdd}
VT_VCM t_vcm 0 {vdd/2}
* the bridge enabled 0.48 us after the carrier's release (mid CLK phase), as in the whole circuit where EN follows
* reset: enabled from t = 0, the operating point put 0.57 A of DC into the coil (PWM high with O2 and the held
* carrier both at VCM), and commutating it at the first edge stopped the transient on a time step
VT_EN t_en 0 pwl(0 0 1.071u 0 1.072u {vdd})
IIBT1 t_avdd t_ib1 10u
IIBT2 t_avdd t_ib2 10u
VT_CLK t_clk 0 pulse(0 {vdd} 0 100p 100p {0.5/2.1e6-100p} {1/2.1e6})
VT_RST t_rst 0 pwl(0 0 0.595u 0 0.596u {vdd})
XT_TRI t_clk t_rst t_trip t_trin t_vcm t_ib1 t_avdd 0 carrier
XT_CMP t_vcm t_vcm t_trip t_trin t_pwm t_pwmb t_ib2 t_avdd 0 comparator
XT_HB t_pwm t_pwmb t_en t_outp t_outn t_avdd 0 t_pvdd 0 hbridge
RT_L t_outp t_ln 8
LT_L t_ln t_outn 44u

.control
save v(t_trip) v(t_trin) v(t_outp) v(t_outn) v(t_pwm) v(t_pvdd)
tran 0.5n 12u 0 0.5n
let t_trid = v(t_trip)-v(t_trin)
* the carrier's peak over the last two CLK periods, and the crossings of the comparator's decision point
* (TRIP - TRIN through 0 with O2 at VCM) against the bridge output's edges there
meas tran vpk max t_trid from=11.0476u to=11.9999u
meas tran vmn min t_trid from=11.0476u to=11.9999u
let vtri = (vpk - vmn)/2
meas tran pvm avg v(t_pvdd) from=11u to=12u
let pvmid = pvm/2
meas tran tx_f when t_trid=0 fall=1 from=11u
meas tran to_r when v(t_outp)=pvmid rise=1 from=11u
meas tran tx_r when t_trid=0 rise=1 from=11u
meas tran to_f when v(t_outp)=pvmid fall=1 from=11u
let tpwm = ((to_r - tx_f) + (to_f - tx_r))/2
let kk = pvm/vtri
let tpwm_ns = tpwm*1e9
echo "vtri_pk_v = $&vtri"
echo "kmod = $&kk"
echo "tpwm_ns = $&tpwm_ns"
alterparam kmod = $&kk
alterparam tdel = $&tpwm
alterparam aon = 1
reset
op
ac dec 40 10 1g
* 1. A1's CM loop in both phases of the SC CMFB; the row takes the lower margin
let tc = -v(c_vctrlr)/v(c_vctrla)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac c_fu when tcdb=0 fall=last
meas ac c_phu find tcph at=c_fu
let pm_a1_p2 = 180 + c_phu
let td = -v(d_vctrlr)/v(d_vctrla)
let tddb = db(td)
let tdph = 180/pi*cph(td)
meas ac d_fu when tddb=0 fall=last
meas ac d_phu find tdph at=d_fu
let pm_a1_p1 = 180 + d_phu
let pm_a1 = min(pm_a1_p1, pm_a1_p2)
let c_fu_mhz = c_fu/1e6
let d_fu_mhz = d_fu/1e6
* 2. A2
let tb = -(v(b_vxpn)-v(b_vxnn))/(v(b_vxpg)-v(b_vxng))
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac b_fu when tbdb=0 fall=1
meas ac b_phu find tbph at=b_fu
let pm_a2 = 180 + b_phu
* 3. the PWM loop
let tm = -(v(m_outn)-v(m_outp))/(v(m_fbp)-v(m_fbn))
let tmdb = db(tm)
let tmph = 180/pi*cph(tm)
meas ac m_fu when tmdb=0 fall=1
meas ac m_phu find tmph at=m_fu
meas ac m_t20k find tmdb at=20e3
meas ac m_t1k find tmdb at=1e3
meas ac m_t217 find tmdb at=217
let pm_mod = 180 + m_phu
let m_fu_khz = m_fu/1e3
echo "pm_a1_cmfb_deg = $&pm_a1"
echo "pm_a1_cmfb_p1_deg = $&pm_a1_p1"
echo "pm_a1_cmfb_p2_deg = $&pm_a1_p2"
echo "a1_cmfb_fu_p1_mhz = $&d_fu_mhz"
echo "a1_cmfb_fu_p2_mhz = $&c_fu_mhz"
echo "pm_a2_deg = $&pm_a2"
echo "pm_mod_deg = $&pm_mod"
echo "mod_unity_khz = $&m_fu_khz"
echo "mod_loopgain_20k_db = $&m_t20k"
echo "mod_loopgain_1k_db = $&m_t1k"
echo "mod_loopgain_217_db = $&m_t217"
.endc
.end
