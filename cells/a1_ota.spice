* a1_ota: A1's OTA, fully differential folded cascode, lvt NMOS input pair, chopped.
* OUTP - OUTN = +A (INP - INN). Input chopper (lvt transmission gates) at the pair's gates, output chopper
* (lvt PMOS switches) between the folding nodes D1/D2 and the PMOS cascodes, so that the pair and the PMOS
* current sources are both inside the chopper, and a third chopper swapping the NMOS sinks (on the CMFB's control)
* between the two outputs. CHOP = 0 straight, CHOP = 1 swapped at every chopper.
* Currents: tail 160 uA (80 uA a side), PMOS sources 160 uA, output branches 80 uA (C1 needs ~45 uA peak:
* PWM ripple +-25 uA plus signal); total ~360 uA with the bias branches (budget 600 uA).
* Gain ~ gm1 (gm_pc ro_pc (ro_p || ro_1) || gm_nc ro_nc ro_n) ~ 1.2 mS x ~5 M: ~75 dB.
* The output CM is set by VCTRL on the NMOS sinks (from a1_cmfb); VBNR is the sinks' nominal gate voltage
* (a diode at the sinks' current density) that the SC CMFB references.
* IB sinks 10 uA from the bias cell.
.subckt a1_ota INP INN OUTP OUTN VCTRL VBNR CHOP CHOPB IB AVDD AGND
* ---- bias ----
* IB diode: gm/ID ~ 9.7 at L=1 (sizing/gmid_nfet_01v8.csv, L 1, vgs 0.775, 4.75 uA/um): 10 uA -> W 2
XMB0 IB IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA copies of IB for the PMOS bias diodes
XMB1 VBP IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VCP IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP diode: 1/16 of the PMOS source (same density, gm/ID ~ 10 at L=1, sizing/gmid_pfet_01v8.csv, 1.19 uA/um)
XMBP VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VCP diode: long, low density (gm/ID ~ 5 at L=2, ~3.5 uA/um -> W 2.8): VCP = AVDD - ~1.45 V, leaving the
* PMOS source ~0.27 V of Vds (Vdsat ~0.18 V) below its cascode (W 2.5: 0.28 V, W 3.2: gain fell to 70.8 dB)
XMBC VCP VCP AVDD AVDD sky130_fd_pr__pfet_01v8 L=2 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
* 10 uA PMOS copies (of VBP) into the NMOS bias diodes
XMBP3 VCN VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBP4 VBNR VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VCN diode: long and narrow (strong inversion, ~1.0 V at 10 uA): NMOS cascode source ~0.25 V above ground
XMBN VCN VCN AGND AGND sky130_fd_pr__nfet_01v8 L=2 W=0.6 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
* VBNR diode: the sinks' density as simulated (PMOS sources give ~145 uA at Vds 0.28 V, the tail ~85 uA a side:
* the sinks carry ~60 uA on W 16 = 3.75 uA/um): 10 uA -> W 2.65, so that VCTRL = VBNR when Vocm = VCM
XMBR VBNR VBNR AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2.65 nf=1 ad=0.77 as=0.77 pd=5.88 ps=5.88
* ---- input chopper at the gates (lvt transmission gates; no DC current, the gates see 0.9-1.5 V) ----
* W 4: <= ~2 k over 0.9-1.5 V (a1_ron.sp), a pole with the pair's ~0.1 pF far above the GBW
XTS1N INP CHOPB G1 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS1P INP CHOP G1 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS2N INN CHOPB G2 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS2P INN CHOP G2 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX1N INP CHOP G2 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX1P INP CHOPB G2 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX2N INN CHOP G1 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTX2P INN CHOPB G1 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- input pair and tail ----
* lvt pair (input CM 0.93-1.43 V): gm/ID ~ 15 at L=0.5 (sizing/gmid_nfet_01v8_lvt.csv, L 0.5, 3.1 uA/um): 80 uA -> W 26
XM1 D1 G1 TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=4 ad=2.03 as=2.03 pd=16.16 ps=16.16
XM2 D2 G2 TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=4 ad=2.03 as=2.03 pd=16.16 ps=16.16
* tail: 16 x the IB diode (160 uA, 5 uA/um, gm/ID ~ 9.7, Vdsat ~ 0.2 V)
XM0 TL IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=4.64 pd=40 ps=40
* ---- PMOS current sources at the folding nodes: 160 uA, gm/ID ~ 10 at L=1 (sizing/gmid_pfet_01v8.csv, 1.19 uA/um)
* -> W 134, taken as 16 x the VBP diode (W 128); L 1 for gm_ro ~ 300
XMP1 D1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=128 nf=16 ad=18.6 as=18.6 pd=146 ps=146
XMP2 D2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=128 nf=16 ad=18.6 as=18.6 pd=146 ps=146
* ---- output chopper: lvt PMOS switches at ~1.6 V (Vsg ~ 1.6 V): W 20 gave 300 ohm (a1_ron.sp), 18 mV of
* headroom at 60 uA; W 32 -> ~190 ohm, ~12 mV ----
XSO1 D1 CHOP E1 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSO2 D2 CHOP E2 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSO3 D1 CHOPB E2 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
XSO4 D2 CHOPB E1 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
* ---- PMOS cascodes: ~65 uA, gm/ID ~ 12 at L=1 (sizing/gmid_pfet_01v8.csv, L 1, 0.69 uA/um) -> W ~100, taken 120:
* L 1 for gm_ro ~ 430 (gain), W 120 for a low Vdsat (swing to 1.35 V at AVDD 1.7 V, a1_ota_swing.sp) ----
* E1 (fed by D1, the INP side when CHOP = 0) drives OUTN: a rising INP lowers OUTN
XMC1 OUTN VCP E1 AVDD sky130_fd_pr__pfet_01v8 L=1 W=120 nf=12 ad=17.4 as=17.4 pd=135 ps=135
XMC2 OUTP VCP E2 AVDD sky130_fd_pr__pfet_01v8 L=1 W=120 nf=12 ad=17.4 as=17.4 pd=135 ps=135
* ---- NMOS cascodes: 80 uA, gm/ID ~ 12.6 at L=0.5 (sizing/gmid_nfet_01v8.csv, L 0.5, 5.1 uA/um) -> W 16 ----
XMN3 OUTN VCN K1 AGND sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN4 OUTP VCN K2 AGND sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
* ---- NMOS sinks on the CMFB control: 80 uA, 5 uA/um at L=1 (gm/ID ~ 9.7) -> W 16 ----
XMN1 J1 VCTRL AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN2 J2 VCTRL AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
* ---- sink chopper: the sinks sit outside the output chopper, and the CMFB moves VCTRL to carry C1's common-mode
* current (X's ripple through C1), so their gm mismatch turned common mode into an unchopped differential current:
* chopped CMRR 81-96 dB with the kit's mismatch (benches/a1_cmrr.sp, five corners, two samples). Swapping the sinks
* with the same CHOP moves that current to the chop frequency: 102-113 dB. lvt NMOS at ~0.25 V with Vgs = AVDD:
* W 8 ~ 60 ohm, 5 mV at 80 uA, a small degeneration of the NMOS cascodes. ----
XSK1 J1 CHOPB K1 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSK2 J2 CHOPB K2 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSK3 J1 CHOP K2 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSK4 J2 CHOP K1 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends a1_ota
