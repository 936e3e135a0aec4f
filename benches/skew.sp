* skew: sign-off bench for R7. fb_chopper (CH_fb and its replica) and a1_core's CH_vir (a1_chvir) driven by
* CHOPLV/CHOPLVB as in the circuit (review D5): CHOPLV/CHOPLVB run over the routed line's estimated load (75 fF
* each, as in jurlo.spice) to a1_core's gating gates (its own a1_core_nor2/a1_core_nand2), which drive CH_vir and
* CH_in (a1_chin, inputs through their 100 ohm at 0.9 V, outputs through R_IN to X), and to A1's input, output
* and sink choppers (the lvt switches of a1_ota, copied here with their channels at their operating levels). Bridge-like
* output states: OUTP at PVDD through 0.52 ohm, OUTN at 0 through 0.30 ohm
* (the bridge's on-resistances). R_FB per side: 8 a1_res units (res_high_po, w 1.41, 12.5 kohm) from FBP/FBN to
* nodes held at 1.1 V (the X level), 4 fF estimated wire load at each joint. CH_vir: XP/XN held at
* 1.1 V +- 10 mV, SP/SN at 1.1 V. Commutation is read on currents: CH_fb's where the R_FB current at the X
* end crosses the midpoint of its two settled values, CH_vir's where the SP (SN) current does. CHOP rises
* at 200 and 1200 ns and falls at 700 and 1700 ns; the second pair is measured (the bootstrapped CH_vir
* needs one chop to charge its capacitors after the operating point).
* Prints skew_ns = max over sides and directions of |t_fb - t_vir|, skew_asym_ns = | |dt_rise| - |dt_fall| |
* (worst side), and t_chop_fb_ns, the CHOP-to-commutation delay (R4: the t_pwm replica).
.include ../cells/hv_inv.spice
.include ../cells/hv_nand2.spice
.include ../cells/hv_nor2.spice
.include ../cells/hv_ls.spice
.include ../cells/hv_uvlo.spice
.include ../cells/hv_lvinv.spice
.include ../cells/hv_lvnand2.spice
.include ../cells/fb_chopper.spice
.include ../cells/a1_bsw.spice
.include ../cells/a1_chvir.spice
.include ../cells/a1_res.spice
.include ../cells/a1_chin.spice
.include ../cells/a1_core.spice
* A1's chopper switches as loads on CHOPLV (C) and CHOPLVB (CB): a1_ota's input chopper (XTS*/XTX*, channels at
* the S level, 1.1 V), output chopper (XSO*, channels at the folding nodes, ~AVDD - 0.3 V) and sink chopper
* (XSK*, channels at the sinks' nodes, ~0.3 V), same devices
.subckt a1_chop_load C CB VS VF VK AVDD AGND
XTS1N VS CB VS AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS1P VS C VS AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS2N VS CB VS AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS2P VS C VS AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX1N VS C VS AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX1P VS CB VS AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX2N VS C VS AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX2P VS CB VS AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSO1 VF C VF AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSO2 VF C VF AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSO3 VF CB VF AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSO4 VF CB VF AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSK1 VK CB VK AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSK2 VK CB VK AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSK3 VK C VK AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSK4 VK C VK AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends a1_chop_load
* AVDD from {vdd} and PVDD from {pvdd}, which signoff sets at each corner
VAVDD AVDD 0 {vdd}
VPVDD PVDD 0 {pvdd}
VEN EN 0 {vdd}
VCHOP CHOP 0 pulse(0 {vdd} 200n 100p 100p 500n 1u)
* bridge-like output states through the bridge's on-resistances
ROP PVDD OUTP 0.52
RON OUTN 0 0.30
XFB CHOP EN OUTP OUTN FBP FBN CHOPLV CHOPLVB AVDD 0 PVDD 0 fb_chopper
* R_FB, P side: 8 units, 4 fF estimated wire load at each joint; the X end held at 1.1 V (VXP reads it)
XRP1 FBP p1 0 a1_res
XRP2 p1 p2 0 a1_res
XRP3 p2 p3 0 a1_res
XRP4 p3 p4 0 a1_res
XRP5 p4 p5 0 a1_res
XRP6 p5 p6 0 a1_res
XRP7 p6 p7 0 a1_res
XRP8 p7 xpf 0 a1_res
CP0 FBP 0 4f
CP1 p1 0 4f
CP2 p2 0 4f
CP3 p3 0 4f
CP4 p4 0 4f
CP5 p5 0 4f
CP6 p6 0 4f
CP7 p7 0 4f
VXP xpf 0 1.1
* R_FB, N side
XRN1 FBN n1 0 a1_res
XRN2 n1 n2 0 a1_res
XRN3 n2 n3 0 a1_res
XRN4 n3 n4 0 a1_res
XRN5 n4 n5 0 a1_res
XRN6 n5 n6 0 a1_res
XRN7 n6 n7 0 a1_res
XRN8 n7 xnf 0 a1_res
CN0 FBN 0 4f
CN1 n1 0 4f
CN2 n2 0 4f
CN3 n3 0 4f
CN4 n4 0 4f
CN5 n5 0 4f
CN6 n6 0 4f
CN7 n7 0 4f
VXN xnf 0 1.1
* CH_vir with a small differential on X and the S side held
VX1 XP 0 1.11
VX2 XN 0 1.09
VSP SP 0 1.1
VSN SN 0 1.1
* CHOPLV's route and a1_core's front end: gating (PHA = NOR(CHOPLV, ENB), PHB = NAND(CHOPLVB, EN)), CH_vir, CH_in
CWL CHOPLV 0 75f
CWLB CHOPLVB 0 75f
VENB ENB 0 0
XGA CHOPLV ENB PHA AVDD 0 a1_core_nor2
XGB CHOPLVB EN PHB AVDD 0 a1_core_nand2
XCV XP XN SP SN PHB PHA AVDD 0 a1_chvir
VINC INC 0 0.9
RIP INC INP 100
RIN INC INN 100
XCI INP INN RP RN PHB PHA AVDD 0 a1_chin
RRP RP XP 25k
RRN RN XN 25k
VAS AS 0 1.1
VAF AF 0 {vdd-0.3}
VAK AK 0 0.3
XCL CHOPLV CHOPLVB AS AF AK AVDD 0 a1_chop_load
.save i(VXP) i(VXN) i(VSP) i(VSN) v(CHOP) v(CHOPLV) v(CHOPLVB) v(FBP) v(FBN)
.control
set num_threads=1
tran 20p 2u 0 0.2n
* settled values: before the rise, before the fall, at the end
meas tran fp0 avg i(VXP) from=1150n to=1190n
meas tran fp1 avg i(VXP) from=1650n to=1690n
meas tran fn0 avg i(VXN) from=1150n to=1190n
meas tran fn1 avg i(VXN) from=1650n to=1690n
meas tran sp0 avg i(VSP) from=1150n to=1190n
meas tran sp1 avg i(VSP) from=1650n to=1690n
meas tran sn0 avg i(VSN) from=1150n to=1190n
meas tran sn1 avg i(VSN) from=1650n to=1690n
let fpm = (fp0 + fp1) / 2
let fnm = (fn0 + fn1) / 2
let spm = (sp0 + sp1) / 2
let snm = (sn0 + sn1) / 2
meas tran tfp_r when i(VXP)=$&fpm cross=1 td=1200n
meas tran tfp_f when i(VXP)=$&fpm cross=1 td=1700n
meas tran tfn_r when i(VXN)=$&fnm cross=1 td=1200n
meas tran tfn_f when i(VXN)=$&fnm cross=1 td=1700n
meas tran tsp_r when i(VSP)=$&spm cross=1 td=1200n
meas tran tsp_f when i(VSP)=$&spm cross=1 td=1700n
meas tran tsn_r when i(VSN)=$&snm cross=1 td=1200n
meas tran tsn_f when i(VSN)=$&snm cross=1 td=1700n
let dpr = 1e9 * (tfp_r - tsp_r)
let dpf = 1e9 * (tfp_f - tsp_f)
let dnr = 1e9 * (tfn_r - tsn_r)
let dnf = 1e9 * (tfn_f - tsn_f)
let skew = max(max(abs(dpr), abs(dpf)), max(abs(dnr), abs(dnf)))
let asym = max(abs(abs(dpr) - abs(dpf)), abs(abs(dnr) - abs(dnf)))
let tcr = 1e9 * (tfp_r - 1200n)
let tcf = 1e9 * (tfp_f - 1700n)
echo "dt_rise_p_ns = $&dpr"
echo "dt_fall_p_ns = $&dpf"
echo "dt_rise_n_ns = $&dnr"
echo "dt_fall_n_ns = $&dnf"
echo "t_chop_fb_rise_ns = $&tcr"
echo "t_chop_fb_fall_ns = $&tcf"
echo "skew_ns = $&skew"
echo "skew_asym_ns = $&asym"
.endc
.end
