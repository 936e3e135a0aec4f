* a2: second integrator of the Jurlo loop filter (inverting: a rising O1P makes O2P fall).
*   O2 = -(1 + s Rz C2) / (s R2 C2) * O1 per side: R2 = 100 kohm, C2 = 24 pF -> 66 kHz integrator,
*   Rz = 50 kohm -> zero at 1/(2 pi Rz C2) = 133 kHz (architecture.md, "Loop, levels and timing").
*   C2 (with Rz) is shorted while EN = 0. The amplifier is a fully differential two-stage Miller OTA
*   (a2_ota) with a continuous-time resistive CMFB to VCM and an lvt NMOS input pair (it sits at VCM, R15).
*   Bias: IB sinks 10 uA into a diode nfet; every current in the block is mirrored from it.
*   Sizes from the gm/ID tables in sizing/ (tt, 27 C); rows cited as gm/ID at L.

* ---------------------------------------------------------------------------------------------
* a2_ota: VIP/VIN inputs, OP in phase with VIP, ON in phase with VIN.
*   stage 1: lvt NMOS pair, lvt PMOS loads whose gates the CMFB drives (20 uA a side)
*   stage 2: lvt PMOS common source (80 uA a side), NMOS sink; Miller Cc with nulling Rc
*   CMFB: R_cm/C_cm sense of (OP+ON)/2 against VCM in an lvt pair; its diode PMOS sets the stage-1
*   loads, so the CM loop runs through both stages and shares the Miller compensation.
* Current: 10 (IB) + 40 (stage 1) + 160 (stage 2) + 20 (CMFB) = 230 uA.
.subckt a2_ota VIP VIN OP ON IB VCM AVDD AGND
* bias mirror: gm/ID 10 at L=1 (sizing/gmid_nfet_01v8.csv, J 4.75 uA/um): 10 uA -> W 2
XMB0 IB IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 40 uA = 4 x the unit (same L and finger width)
XMT  TL IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=2.32 as=2.32 pd=12.6 ps=12.6
* input pair: gm/ID 15 at L=0.5 (sizing/gmid_nfet_01v8_lvt.csv, J 3.1 uA/um): 20 uA -> W 8 (gm ~ 0.3 mS);
* L=0.5 keeps Cgs small (~25 fF), which sets the pole of the in-place feedback node
XM1 D1 VIP TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
XM2 D2 VIN TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
* stage-1 loads: gm/ID 8 at L=1 (sizing/gmid_pfet_01v8_lvt.csv, J 1.4 uA/um): 20 uA -> W 14; long L for gain
XM3 D1 NCM AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=14 nf=2 ad=4.06 as=4.06 pd=15.2 ps=15.2
XM4 D2 NCM AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=14 nf=2 ad=4.06 as=4.06 pd=15.2 ps=15.2
* stage 2: gm/ID 8 at L=1 (sizing/gmid_pfet_01v8_lvt.csv, J 1.4 uA/um, gm*ro 64): 80 uA -> W 56,
* gm2 ~ 0.65 mS puts the second pole well above the 10-20 MHz unity gain; L=1 (not 0.5) for the DC gain
XM5 OP D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=56 nf=8 ad=16.2 as=16.2 pd=68 ps=68
XM6 ON D2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=56 nf=8 ad=16.2 as=16.2 pd=68 ps=68
* stage-2 sinks: 80 uA = 8 x the unit
XM7 OP IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=4.64 as=4.64 pd=20.6 ps=20.6
XM8 ON IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=4.64 as=4.64 pd=20.6 ps=20.6
* Miller: Cc = gm1/(2 pi 15 MHz) ~ 3 pF (MIM, 2 fF/um2: 39 x 39 um); Rc ~ 1/gm2 + margin ~ 2.4 kohm
* (res_high_po w=1: ~300 ohm/sq) moves the RHP zero into the LHP
XCC1 D1 CZ1 sky130_fd_pr__cap_mim_m3_1 W=39 L=39
XCC2 D2 CZ2 sky130_fd_pr__cap_mim_m3_1 W=39 L=39
XRC1 CZ1 OP AGND sky130_fd_pr__res_high_po w=1 l=7
XRC2 CZ2 ON AGND sky130_fd_pr__res_high_po w=1 l=7
* CMFB sense: 2 x ~530 kohm (w=0.5, 800 um) load each output by ~1/10 of its stage-2 conductance;
* 0.1 pF across each feeds the CM forward above the sense pole
XRS1 OP CMS AGND sky130_fd_pr__res_high_po w=0.5 l=800
XRS2 ON CMS AGND sky130_fd_pr__res_high_po w=0.5 l=800
XCS1 OP CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCS2 ON CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* CMFB amplifier: tail 20 uA (2 x unit); lvt pair gm/ID 15 at L=0.5 -> W 4; the diode on the CMS side
* carries more as the CM rises, lowering NCM so the loads push D1/D2 up and the stage-2 PMOS off
XMTC TC IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMC1 NCM CMS TC AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMC2 NCD VCM TC AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* CMFB diodes: 10 uA each, half the width of a stage-1 load (20 uA) at the same L
XMD1 NCM NCM AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMD2 NCD NCD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
.ends a2_ota

* ---------------------------------------------------------------------------------------------
.subckt a2 O1P O1N O2P O2N EN IB VCM AVDD AGND
XOTA VXP VXN O2P O2N IB VCM AVDD AGND a2_ota
XFB O1P O1N O2P O2N VXP VXN EN AVDD AGND a2_fb
.ends a2

* ---------------------------------------------------------------------------------------------
* a2_fb: the integrator's network around the OTA (a cell of its own so that benches/blk/loops_a2.sp can
* break the loop at the OTA's gates with the very same network)
.subckt a2_fb O1P O1N O2P O2N VXP VXN EN AVDD AGND
* R2 = 100 kohm a side: res_high_po w=1, l=307 (324 ohm/sq body + 330 ohm of heads, tt), separate instances
XR2P O1P VXN AGND sky130_fd_pr__res_high_po w=1 l=307
XR2N O1N VXP AGND sky130_fd_pr__res_high_po w=1 l=307
* Rz = 50 kohm a side in series with C2: zero at 133 kHz
XRZP VXN ZP AGND sky130_fd_pr__res_high_po w=1 l=153
XRZN VXP ZN AGND sky130_fd_pr__res_high_po w=1 l=153
* C2 = 24 pF a side: MIM 110 x 110 um (2 fF/um2)
XC2P ZP O2P sky130_fd_pr__cap_mim_m3_1 W=110 L=110
XC2N ZN O2N sky130_fd_pr__cap_mim_m3_1 W=110 L=110
* reset: EN = 0 shorts C2 (lvt nfet, gate at AVDD from the inverter; VX and O2 sit near VCM, Ron ~ 2 kohm)
XMENP ENB EN AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB EN AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSP ZP ENB O2P AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN ZN ENB O2N AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends a2_fb
