* loops_a1: .ac phase margin of A1's common-mode loop at tt. The SC CMFB (a1_cmfb) is held in phase P2
* (CLK = 1: CS in parallel with CC from each output to VCTRL, the larger feedback cap of the two phases),
* EN = 1. The loop is broken between a1_cmfb's VCTRL (the return) and a1_ota's VCTRL input with a
* 1 MH inductor (DC closed) and the test signal is applied through 1 kF onto the OTA side.
* The rest of A1's CM load is as in a1_core: C1 (20 pF MIM) to S, S to X through CH_vir (a
* 180 ohm resistor stands in for the bootstrapped switch, whose gates have no DC operating point in .ac: its largest
* on-resistance from a1_ron.sp), X through R_IN (2 a1_res units + 30 ohm for CH_in + 100 ohm source) to
* 0.9 V and through R_FB (8 units) to PVDD/2; estimated wire loads as in a1_core; A2's R2 (100 k) and
* 100 fF of route on each output.
* DC: a switched-capacitor CMFB has no DC path at VCTRL in .ac; its steady state VCTRL = VBNR + Vocm - VCM
* is imposed through 1 Gohm (1 Tohm is lost against the junctions' gmin); its pole with ~1 pF is ~160 Hz,
* and from 10 kHz up it carries < 1 % of the capacitive feedback.
* Loop gain T = -V(return)/V(OTA side); pm = 180 + phase(T) at |T| = 1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_res.spice
.include ../../cells/a1_ota.spice
.include ../../cells/a1_cmfb.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VDD AVDD 0 {vdd}
VCMS VCM 0 {vdd/2}
VCLK CLK 0 {vdd}
VEN EN 0 {vdd}
VCH CHOP 0 0
VCHB CHOPB 0 {vdd}
IIB AVDD IB 10u
* sources and input network, per side
VIN INS 0 0.9
VFB FB 0 {pvdd/2}
RSP INS RP 130
RSN INS RN 130
XRIP1 RP NIP 0 a1_res
XRIP2 NIP XP 0 a1_res
XRIN1 RN NIN 0 a1_res
XRIN2 NIN XN 0 a1_res
XRFP1 FB FP1 0 a1_res
XRFP2 FP1 FP2 0 a1_res
XRFP3 FP2 FP3 0 a1_res
XRFP4 FP3 FP4 0 a1_res
XRFP5 FP4 FP5 0 a1_res
XRFP6 FP5 FP6 0 a1_res
XRFP7 FP6 FP7 0 a1_res
XRFP8 FP7 XP 0 a1_res
XRFN1 FB FN1 0 a1_res
XRFN2 FN1 FN2 0 a1_res
XRFN3 FN2 FN3 0 a1_res
XRFN4 FN3 FN4 0 a1_res
XRFN5 FN4 FN5 0 a1_res
XRFN6 FN5 FN6 0 a1_res
XRFN7 FN6 FN7 0 a1_res
XRFN8 FN7 XN 0 a1_res
* estimated wire load (as in a1_core)
CWXP XP 0 40f
CWXN XN 0 40f
CWSP SP 0 40f
CWSN SN 0 40f
* CH_vir stand-in (CHOP = 0: XP-SP, XN-SN)
RVP XP SP 180
RVN XN SN 180
XOTA SN SP O1P O1N VCTRLA VBNR CHOP CHOPB IB AVDD 0 a1_ota
XC1P SP O1P sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1N SN O1N sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCMFB O1P O1N VCTRLR VCM VBNR CLK EN AVDD 0 a1_cmfb
* A2's input in place: R2 = 100 k to A2's virtual ground (at VCM), and the O1 route (estimated wire load)
R2P O1P VCM 100k
R2N O1N VCM 100k
CWOP O1P 0 100f
CWON O1N 0 100f
* loop break
LBRK VCTRLR VCTRLA 1e6
CBRK VCTRLA VINJ 1e3
VINJ VINJ 0 0 AC 1
* DC of the SC CMFB's floating VCTRL: its steady-state equation, through 1 Tohm
EDC VDCT 0 value={v(vbnr) + (v(o1p)+v(o1n))/2 - v(vcm)}
RDC VDCT VCTRLR 1e9
.control
set num_threads=1
op
let vocm = (v(o1p)+v(o1n))/2
echo "a1_cmfb_op_vocm_v = $&vocm"
ac dec 40 10k 1g
let t = -v(vctrlr)/v(vctrla)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=100k
meas ac fu when tdb=0
meas ac phu find tph at=fu
let pm = 180 + phu
echo "a1_cmfb_loop_gain_100k_db = $&t0_db"
echo "a1_cmfb_unity_hz = $&fu"
echo "pm_a1_cmfb_deg = $&pm"
quit
.endc
.end
