* a1_core: the drawn core of the first integrator: CH_in, R_IN, R_FB, CH_vir, A1 (chopped folded cascode
* with its SC CMFB) and C1. A1 + C1 is an inverting integrator of the currents from R_IN and R_FB into the
* virtual ground S: a rising INP makes O1P fall. With CHOP = 0, CH_in passes INP to R_IN of X_P and CH_vir
* passes X_P to S_P; with CHOP = 1 both swap. R_FB joins FBP to X_P (the crossing is in fb_chopper).
* X sits at 0.8 Vin,cm + 0.1 PVDD = 0.93-1.43 V; the OTA's input CM follows it, its output CM is VCM.
* C1 = 20 pF per side (16 MIM units of 24.9 x 24.9 um), reset while EN = 0 (review R12, see below).
* Needs a1_chin, a1_bsw, a1_chvir, a1_res, a1_ota, a1_cmfb.
.subckt a1_core INP INN FBP FBN O1P O1N CHOP CHOPB EN CLK IB VCM AVDD AGND
* Bootstrap start: a DC operating point leaves a switch that is on from t = 0 unbootstrapped (a1_bsw).
* While EN = 0 the crossed sets (PHB) are held on and the straight sets (PHA) off. chop_clock raises CHOP and EN
* together (rtl/chop_clock.sv), but this block's CHOP is CHOPLV, fb_chopper's replica of CHOP, which holds the
* straight state while EN = 0 and follows CHOP's rise ~13.5 ns later (t_pwm replica and lanes; benches/seq_rst.sp
* prints t_en_chop_ns). So EN's rise, with CHOP here still 0, turns PHB off and PHA on, a real turn-on that fires
* PHA's bootstraps; PHB's caps recharge in that gap and fire at the first chop (review D6: benches/seq_rst.sp
* prints their gate voltage at the first chop against the second, row chin_boot_first).
* One inverting stage each, same for both directions of CHOP:
*   PHA = NOR(CHOP, ENB) = CHOPB while EN = 1;  PHB = NAND(CHOPB, EN) = CHOP while EN = 1.
XENI EN ENB AVDD AGND a1_cmfb_inv
XGA CHOP ENB PHA AVDD AGND a1_core_nor2
XGB CHOPB EN PHB AVDD AGND a1_core_nand2
XCHIN INP INN RP RN PHB PHA AVDD AGND a1_chin
* R_IN: 2 units (25 k) per side
XRIP1 RP NIP AGND a1_res
XRIP2 NIP XP AGND a1_res
XRIN1 RN NIN AGND a1_res
XRIN2 NIN XN AGND a1_res
* R_FB: 8 units (100 k) per side
XRFP1 FBP NFP1 AGND a1_res
XRFP2 NFP1 NFP2 AGND a1_res
XRFP3 NFP2 NFP3 AGND a1_res
XRFP4 NFP3 NFP4 AGND a1_res
XRFP5 NFP4 NFP5 AGND a1_res
XRFP6 NFP5 NFP6 AGND a1_res
XRFP7 NFP6 NFP7 AGND a1_res
XRFP8 NFP7 XP AGND a1_res
XRFN1 FBN NFN1 AGND a1_res
XRFN2 NFN1 NFN2 AGND a1_res
XRFN3 NFN2 NFN3 AGND a1_res
XRFN4 NFN3 NFN4 AGND a1_res
XRFN5 NFN4 NFN5 AGND a1_res
XRFN6 NFN5 NFN6 AGND a1_res
XRFN7 NFN6 NFN7 AGND a1_res
XRFN8 NFN7 XN AGND a1_res
XCHVIR XP XN SP SN PHB PHA AVDD AGND a1_chvir
* A1: S_P to its inverting input, so that O1P falls as S_P rises
XOTA SN SP O1P O1N VCTRL VBNR CHOP CHOPB IB AVDD AGND a1_ota
XCMFB O1P O1N VCTRL VCM VBNR CLK EN AVDD AGND a1_cmfb
* C1: 20 pF each side as 16 MIM units of 24.9 x 24.9 um (2 fF/um2 + 0.19 fF/um of edge: 20.14 pF; the kit's
* generator draws at most 30 x 30 um), laid out as a 4 x 8 checkerboard of P and N units
XC1P SP O1P sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
XC1N SN O1N sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
* C1 reset while EN = 0 (review R12), as a differential short: O1P-O1N and S_P-S_N joined. O1's CM is set by
* the sinks diode-connected on it (VCTRL tied to O1 in a1_cmfb; review D10: O1 is no longer tied to VCM, which
* dragged VCM to 1.8 V): 0.78 V at ff_cold against VCM's 0.9 V when running. Both C1 hold the same charge: no
* differential charge (the integrator cannot wind up on A1's offset); at EN's rise the CMFB takes O1's CM the
* remaining ~0.1 V to VCM. (A per-side short S-O1 forces O1's CM to X's ~1.22 V during EN = 0: at release the
* CMFB took ~3 us to bring it back, with A1's PMOS cascodes in triode meanwhile.)
* lvt transmission gates: O1 ~0.9 V, S ~0.9-1.5 V; W 2 -> ~1 k with C1: 20 ns
XRON O1P ENB O1N AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROP O1P EN O1N AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSN SP ENB SN AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSP SP EN SN AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends a1_core

* chop gating gates, sized to drive 4 bootstrap PHI inputs (~8 fF) in ~30 ps; NOR pfets 4x, NAND nfets 2x
.subckt a1_core_nor2 A B Y AVDD AGND
XNA Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB Y B AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB M B AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA Y A M AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends a1_core_nor2
.subckt a1_core_nand2 A B Y AVDD AGND
XNA Y A M AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB M B AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends a1_core_nand2
