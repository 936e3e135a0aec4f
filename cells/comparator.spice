* comparator: Jurlo PWM comparator, continuous time (R2).
*   Passive res_high_po sums SA = (O2P + TRIN)/2 and SB = (O2N + TRIP)/2 feed ONE lvt NMOS pair, so
*   SA - SB = ((O2P - O2N) - (TRIP - TRIN))/2 always resolves near zero whatever the modulation depth.
*   PWM high when O2P - O2N > TRIP - TRIN; PWMB its complement, both from one decision node (matched delay).
*   Stage 1: lvt pair with diode PMOS loads (fast, gain ~2). Stage 2: differential-to-single-ended PMOS
*   copies of the loads into an NMOS mirror (node OA). Stage 3: a half-size copy of stage 2's output branch
*   (node OB), biased at OA's balance point by construction. Inverters to AVDD/AGND edges.
*   Hysteresis: a small current (~0.4 uA) steered by PWM/PWMB into the side that is winning; the trip
*   moves by I_h/gm at the pair, i.e. +-2 I_h/gm at the input (~7 mV wide at tt), and it does not
*   depend on matching two large currents.
*   Current: 10 (IB) + 40 (stage 1) + 40 (stage 2) + 10 (stage 3) + I_h, ~100 uA measured static at tt
*   (benches/blk/comparator_tran.sp; the inverter on OA no longer draws crowbar current near the trip).

* comparator_inv: AVDD inverter, L=0.15; sizes per instance (sizing/delay_inv_avdd.csv)
.subckt comparator_inv A Y AVDD AGND wn=1 wp=2
XP Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_inv

.subckt comparator O2P O2N TRIP TRIN PWM PWMB IB AVDD AGND
* sums: 4 separate 100 kohm res_high_po units (w=1, l=307); 50 kohm Thevenin into ~20 fF is < 1 ns.
* Load on A2 and on the carrier: 200 kohm a side to the other source.
XRS1 O2P SA AGND sky130_fd_pr__res_high_po w=1 l=307
XRS2 TRIN SA AGND sky130_fd_pr__res_high_po w=1 l=307
XRS3 O2N SB AGND sky130_fd_pr__res_high_po w=1 l=307
XRS4 TRIP SB AGND sky130_fd_pr__res_high_po w=1 l=307
* bias mirror: gm/ID 10 at L=1 (sizing/gmid_nfet_01v8.csv, J 4.75 uA/um): 10 uA -> W 2
XMB0 IB IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 40 uA = 4 x unit
XMT TL IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=2.32 as=2.32 pd=12.6 ps=12.6
* pair: gm/ID 15 at L=0.15 (sizing/gmid_nfet_01v8_lvt.csv, J 13.4 uA/um): 20 uA -> W 1.5; small gate
* (~5 fF) for the sum nodes, ft ~ 46 GHz
XM1 D1 SA TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM2 D2 SB TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* PMOS unit: 1.75/0.35 lvt (one finger). The diode loads, their copies in stage 2 and the loads of stage 3 are
* all made of this finger, so stage 3 is an exact scaled copy of stage 2's output branch (a W=1.75 device is
* in another model bin than a W=7 one: a plain half-width copy put stage 3's balance 0.3-0.4 V off OA's,
* 2.5-3.4 mV at the input).
* diode loads: gm/ID 8 at L=0.35 (sizing/gmid_pfet_01v8_lvt.csv, J ~3 uA/um): 20 uA -> W 7 = 4 units
XM3 D1 D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=4 ad=1.015 as=1.5225 pd=8.16 ps=12.24
XM4 D2 D2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=4 ad=1.015 as=1.5225 pd=8.16 ps=12.24
* stage 2: OA rises when SA > SB (M5 copies D1's current onto OA, M6 copies D2's into the NMOS mirror
* M7/M8); 1:1 copies of the loads, 20 uA a branch. Balance (equal branch currents) is OA = MA exactly:
* there every device sees the same Vgs and Vds as its partner.
XM5 OA D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=4 ad=1.015 as=1.5225 pd=8.16 ps=12.24
XM6 MA D2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=4 ad=1.015 as=1.5225 pd=8.16 ps=12.24
* NMOS mirror: gm/ID 10 at L=0.5 (sizing/gmid_nfet_01v8.csv, J 8.9 uA/um, gm*ro 108): 20 uA -> W 2.2,
* two 1.1 fingers (the NMOS unit, shared with stage 3); L=0.5, not 0.15: OA must swing steeply
XM7 MA MA AGND AGND sky130_fd_pr__nfet_01v8 L=0.5 W=2.2 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56
XM8 OA MA AGND AGND sky130_fd_pr__nfet_01v8 L=0.5 W=2.2 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56
* stage 3: a half-size copy of stage 2's output branch (M5/M8) driven by OA, so the stage after OA trips at
* OA's own balance point (OA = MA) at every corner. An inverter on OA trips at its own fixed threshold
* instead: OA's gain from the input is only ~9, and at ss_cold (tail triode, MA moved) that put the trip
* ~3 mV off and lost the -95 % pulses. XM9 is one NMOS unit (half of XM7: same Vgs at OA = MA, half the
* current); its load is one PMOS unit on D1 (XM10) and one on D2 (XM11), (I1 + I2)/4 = I_tail/4 = 10 uA
* whatever the input, tracking the tail as XM5/XM8 do. At OA = MA every device of stage 3 has the Vgs and Vds
* of its partner in stage 2, so OB = MA there too, and OA -> OB adds a gain of 14-16 (input to OB 115-160 at
* the five corners, DC): XI1 then trips within 0.6 mV of OA = MA at the input. OB falls when SA > SB (as OA did before stage 3).
XM9 OB OA AGND AGND sky130_fd_pr__nfet_01v8 L=0.5 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XM10 OB D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.75 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XM11 OB D2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.75 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* outputs from the one decision node OB, so PWM and PWMB switch at the same input: OB -> XI1 -> A1, then
* PWM = two inverters from A1, PWMB = an always-on transmission gate (standing in for one inverter's delay)
* and one inverter from A1; sizes from sizing/delay_inv_avdd.csv (1/2 into 10 fF ~ 47 ps, 2/4 into 50 fF ~ 80 ps)
* XI1 small (wp/wn = 1.5, a few fF on OB): OB swings near rail to rail, its threshold no longer an offset
XI1 OB A1 AVDD AGND comparator_inv wn=0.42 wp=0.63
XI2 A1 A2 AVDD AGND comparator_inv wn=1 wp=2
XI3 A2 PWM AVDD AGND comparator_inv wn=2 wp=4
XTGN A1 AVDD T1 AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP A1 AGND T1 AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4 T1 PWMB AVDD AGND comparator_inv wn=2 wp=4
* hysteresis: I_h from a long nfet off the bias diode (W/L 0.42/5 against 2/1, ~0.4 uA; set by simulation
* for 7 mV),
* steered to D1 while PWM is high (favouring SA > SB) and to D2 while PWMB is high
XMH HS IB AGND AGND sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1 D1 PWM HS AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2 D2 PWMB HS AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator
