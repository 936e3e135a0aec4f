* comparator: Jurlo PWM comparator, continuous time (R2).
*   Passive res_high_po sums SA = (O2P + TRIN)/2 and SB = (O2N + TRIP)/2 feed ONE lvt NMOS pair, so
*   SA - SB = ((O2P - O2N) - (TRIP - TRIN))/2 always resolves near zero whatever the modulation depth.
*   PWM high when O2P - O2N > TRIP - TRIN; PWMB its complement, both from one decision node (matched delay).
*   Stage 1: lvt pair with diode PMOS loads (fast, gain ~2). Stage 2: differential-to-single-ended PMOS
*   copies of the loads into an NMOS mirror (node OA). Inverters to AVDD/AGND edges.
*   Hysteresis: a small current (~0.4 uA) steered by PWM/PWMB into the side that is winning; the trip
*   moves by I_h/gm at the pair, i.e. +-2 I_h/gm at the input (~7 mV wide at tt), and it does not
*   depend on matching two large currents.
*   Current: 10 (IB) + 40 (stage 1) + 40 (stage 2) + I_h, ~100 uA measured static at tt, plus switching.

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
* diode loads: gm/ID 8 at L=0.35 (sizing/gmid_pfet_01v8_lvt.csv, J ~3 uA/um): 20 uA -> W 7
XM3 D1 D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XM4 D2 D2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
* stage 2: OA falls when SA > SB (M6 mirrors D1's current into the NMOS mirror M7/M8,
* M5 mirrors D2's); 1:1 copies of the loads, 20 uA a branch
XM5 OA D2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XM6 MA D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
* NMOS mirror: gm/ID 10 at L=0.5 (sizing/gmid_nfet_01v8.csv, J 8.9 uA/um, gm*ro 108): 20 uA -> W 2.2;
* L=0.5, not 0.15: OA must swing steeply, or the inverter's threshold becomes an input offset
XM7 MA MA AGND AGND sky130_fd_pr__nfet_01v8 L=0.5 W=2.2 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
XM8 OA MA AGND AGND sky130_fd_pr__nfet_01v8 L=0.5 W=2.2 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
* outputs from the one decision node OA, so PWM and PWMB switch at the same input: OA -> XI1 -> A1, then
* PWM = two inverters from A1, PWMB = an always-on transmission gate (standing in for one inverter's delay)
* and one inverter from A1; sizes from sizing/delay_inv_avdd.csv (1/2 into 10 fF ~ 47 ps, 2/4 into 50 fF ~ 80 ps)
* XI1 (wp/wn = 1.5) has its threshold near OA's balance point (~0.83 V): the gain to OA is only ~12 from
* the input, so every 0.1 V between them is ~8 mV of input offset
XI1 OA A1 AVDD AGND comparator_inv wn=0.42 wp=0.63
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
