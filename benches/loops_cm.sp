* loops_cm: stability margins of the feedback loops that benches/loops.sp does not hold (review D3), by .ac loop
* gains on the transistor cells as the circuit has them, at the corner's models. Five independent circuits:
*   pm_a2_cm_deg: A2's common-mode loop (a2_ota's resistive CM sense -> CMFB pair -> stage-1 loads -> stage 2),
*     the whole a2 cell in place (R2, Rz, C2; O1 held at VCM; the comparator's sums on O2). The CMFB pair compares the
*     sense node CMS with the VCM pin, and a differential pair sees only their difference, so a test signal on
*     the VCM pin is a series injection at the pair: T = v(CMS) / (v(VCM pin) - v(CMS)) (exact but for the
*     pair's own common-mode gain, some 40 dB down). The loop stays as the cell has it: no wire is cut.
*   pm_carrier_dm_deg: the carrier OTA's differential loop (carrier_net around carrier_ota), broken at the OTA's
*     gates with a 1 GH choke (DC closed) and driven through 1 F; the network side keeps the pair's gate
*     capacitance (a replica pair, ~19 fF a side). The clock drives are held at their mean, VCM (a 50 % CLK),
*     by ideal sources (at a rail, R_t's DC current would rail the integrator against R_leak); their ~1.5 kohm
*     is 1.5 % of R_t. TRIP, TRIN carry the comparator's sums (O2 at VCM).
*   pm_carrier_cm_deg: the carrier OTA's common-mode loop, broken between its sense node and its CMFB pair's
*     gate (two pins of carrier_ota), with the gate's load on the return side (a replica), as for the DM loop.
*   pm_vcm_buf_deg: the bias cell's VCM follower (lvt pair, mirror load, 2 pF hold cap) into its in-circuit load
*     (estimated 0.6 pF: A1's SC CMFB switches and CS in P1, the CMFB pairs of A2 and the carrier, the
*     carrier's reset holders, wiring). Its reference gate VDIV is fed from the divider's 200 kohm and CVF, so a
*     test current into VDIV is the injection: T = v(VCM) / (v(VDIV) - v(VCM)), as above.
*   bias_loop_max_db: the constant-gm core's own loop (NG -> MNB with RS -> PG -> MPA -> NG) is positive
*     feedback, stable while |T| < 1 at every frequency; a test current into NG splits between the node's
*     forward branch (MNA's diode and the gates) and MPA's drain current, which the output branch IB_A1 copies
*     (same device, same gate): T = i(IB_A1) / (i_test + i(IB_A1)). Printed: its largest |T| over 10 Hz-1 GHz.
* pm = 180 + phase(T) where |T| falls through 1, taken into (-180, 180] (the continuous phase of a loop whose
* phase rises at low frequencies can sit a turn away). AVDD from {vdd}; the IB inputs get 10 uA (the bias cell's).
VAVDD AVDD 0 {vdd}
VCMS VCMX 0 {vdd/2}

*** 1. A2's common-mode loop, in place
IIBA AVDD a_ib 10u
IIBAC AVDD a_ibc 10u
VA_O1P a_o1p 0 {vdd/2}
VA_O1N a_o1n 0 {vdd/2}
VA_EN a_en 0 {vdd}
VA_REF a_vcm 0 DC {vdd/2} AC 1
XA a_o1p a_o1n a_o2p a_o2n a_en a_ib a_vcm AVDD 0 a2
XA_CMP a_o2p a_o2n VCMX VCMX a_pwm a_pwmb a_ibc AVDD 0 comparator

*** 2. the carrier OTA's differential loop, broken at its gates
IIBB AVDD b_ib 10u
IIBBC AVDD b_ibc 10u
VB_DP b_dp 0 {vdd/2}
VB_DN b_dn 0 {vdd/2}
VB_RSTB b_rstb 0 0
XB_NET b_dp b_dn b_vgpn b_vgnn b_trip b_trin b_rstb 0 carrier_net
XB_OTA b_vgpg b_vgng b_trip b_trin b_ib VCMX b_cms b_cms AVDD 0 carrier_ota
LB_BP b_vgpn b_vgpg 1G
LB_BN b_vgnn b_vgng 1G
CB_BP b_vgpg b_sp 1
CB_BN b_vgng b_sn 1
VB_SP b_sp 0 DC 0 AC 0.5
VB_SN b_sn 0 DC 0 AC -0.5
* the pair's gates on the network side: a replica pair (carrier_ota's XM1/XM2, lvt W 8 L 0.5 nf 2) whose
* drains and sources follow the real pair's, so it carries its Cgs and Cgd as the circuit has them
XB_GP b_rdp b_vgpn b_rtl 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
XB_GN b_rdn b_vgnn b_rtl 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
EB_DP b_rdp 0 b_trin 0 1
EB_DN b_rdn 0 b_trip 0 1
EB_TL b_rtl 0 xb_ota.tl 0 1
XB_CMP VCMX VCMX b_trip b_trin b_pwm b_pwmb b_ibc AVDD 0 comparator

*** 3. the carrier OTA's common-mode loop, broken between its CM sense (CMS) and its CMFB pair's gate (CMSG)
IIBC AVDD c_ib 10u
IIBCC AVDD c_ibc 10u
VC_DP c_dp 0 {vdd/2}
VC_DN c_dn 0 {vdd/2}
VC_RSTB c_rstb 0 0
XC_NET c_dp c_dn c_vgp c_vgn c_trip c_trin c_rstb 0 carrier_net
XC_OTA c_vgp c_vgn c_trip c_trin c_ib VCMX c_cms c_cmsg AVDD 0 carrier_ota
LC_B c_cms c_cmsg 1G
CC_B c_cmsg c_inj 1
VC_INJ c_inj 0 DC 0 AC 1
* the CMFB pair's gate on the return side: a replica of XMC1 (lvt W 4 L 0.5) with its drain and source held
* by followers at the real device's
XC_G c_rd c_cms c_rs 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
EC_D c_rd 0 xc_ota.ncd 0 1
EC_S c_rs 0 xc_ota.tc1 0 1
XC_CMP VCMX VCMX c_trip c_trin c_pwm c_pwmb c_ibc AVDD 0 comparator
* the whole carrier cell beside it, which brings carrier_net and carrier_ota into the deck (signoff supplies a cell
* that the deck instantiates); held in reset, nothing of it is measured
IIBZ AVDD z_ib 10u
VZ_CLK z_clk 0 0
VZ_RST z_rstn 0 0
XZ_TRI z_clk z_rstn z_trip z_trin VCMX z_ib AVDD 0 carrier

*** 4. the VCM follower of the bias cell, into its in-circuit load
ID_INJ 0 xd_b.vdiv DC 0 AC 1u
XD_B d_iba1 d_iba2 d_ibcmp d_ibtri d_vcm AVDD 0 bias
CD_LOAD d_vcm 0 0.6p
* the four 10 uA outputs into diode loads like their users' (W 2 L 1 nfet)
XD_L1 d_iba1 d_iba1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_L2 d_iba2 d_iba2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_L3 d_ibcmp d_ibcmp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD_L4 d_ibtri d_ibtri 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** 5. the bias core's positive loop
IE_INJ 0 xe_b.ng DC 0 AC 1u
XE_B e_iba1 e_iba2 e_ibcmp e_ibtri e_vcm AVDD 0 bias
CE_LOAD e_vcm 0 0.6p
VE_M e_iba1 e_l1 0
XE_L1 e_l1 e_l1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE_L2 e_iba2 e_iba2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE_L3 e_ibcmp e_ibcmp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE_L4 e_ibtri e_ibtri 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
* the bias cell must be running (not at its zero-current state): its output current into the diode load
let ibias_ua = i(ve_m)*1e6
echo "bias_out_ua = $&ibias_ua"
ac dec 40 10 1g
* 1. A2's CM loop
let ta = v(xa.xota.cms)/(v(a_vcm) - v(xa.xota.cms))
let tadb = db(ta)
let taph = 180/pi*cph(ta)
meas ac a_fu when tadb=0 fall=1
meas ac a_phu find taph at=a_fu
let pm_a2_cm = 180 + a_phu
let pm_a2_cm = pm_a2_cm - 360*floor((pm_a2_cm + 180)/360)
let a_dc = tadb[0]
* 2. the carrier's DM loop
let tb = -(v(b_vgpn)-v(b_vgnn))/(v(b_vgpg)-v(b_vgng))
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac b_fu when tbdb=0 fall=1
meas ac b_phu find tbph at=b_fu
let pm_car_dm = 180 + b_phu
let pm_car_dm = pm_car_dm - 360*floor((pm_car_dm + 180)/360)
* 3. the carrier's CM loop
let tc = -v(c_cms)/v(c_cmsg)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac c_fu when tcdb=0 fall=1
meas ac c_phu find tcph at=c_fu
let pm_car_cm = 180 + c_phu
let pm_car_cm = pm_car_cm - 360*floor((pm_car_cm + 180)/360)
* 4. the VCM follower
let td = v(d_vcm)/(v(xd_b.vdiv) - v(d_vcm))
let tddb = db(td)
let tdph = 180/pi*cph(td)
meas ac d_fu when tddb=0 fall=1
meas ac d_phu find tdph at=d_fu
let pm_vcm = 180 + d_phu
let pm_vcm = pm_vcm - 360*floor((pm_vcm + 180)/360)
* 5. the bias core (positive feedback): i(ve_m) is the copy's drain current out of IB_A1
let ifb = i(ve_m)
let te = ifb/(1u + ifb)
let tedb = db(te)
meas ac e_max max tedb
let e_dc = tedb[0]
let a_fu_mhz = a_fu/1e6
let b_fu_mhz = b_fu/1e6
let c_fu_mhz = c_fu/1e6
let d_fu_mhz = d_fu/1e6
echo "pm_a2_cm_deg = $&pm_a2_cm"
echo "a2_cm_fu_mhz = $&a_fu_mhz"
echo "pm_carrier_dm_deg = $&pm_car_dm"
echo "carrier_dm_fu_mhz = $&b_fu_mhz"
echo "pm_carrier_cm_deg = $&pm_car_cm"
echo "carrier_cm_fu_mhz = $&c_fu_mhz"
echo "pm_vcm_buf_deg = $&pm_vcm"
echo "vcm_buf_fu_mhz = $&d_fu_mhz"
echo "bias_loop_max_db = $&e_max"
echo "bias_loop_dc_db = $&e_dc"
.endc
.end
