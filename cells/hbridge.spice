* hbridge: full bridge for the 8 ohm + 44 uH speaker, AD mode (OUTP from PWM, OUTN from PWMB).
* Needs hv_inv, hv_nand2, hv_nor2, hv_ls, hv_uvlo, hv_lvinv, hv_lvnand2 (cells/hv_*.spice).
* UVLO (hv_uvlo, PVDD domain): until AVDD is up and EN = 1, RUNB resets both shifters, so both legs sit low
* (low sides on, high sides off). Each leg: AVDD gating of PWM with EN, level shifter, break-before-make
* logic that senses the opposite power gate, two taper-4 chains of five inverters, the power pair.
.subckt hbridge PWM PWMB EN OUTP OUTN AVDD AGND PVDD PGND
XUV EN AVDD RUN RUNB PVDD PGND hv_uvlo
XLP PWM EN OUTP RUNB AVDD AGND PVDD PGND hb_leg
XLN PWMB EN OUTN RUNB AVDD AGND PVDD PGND hb_leg
.ends hbridge

* one leg: OUT follows IN while EN = 1 and RST = 0; OUT low otherwise
.subckt hb_leg IN EN OUT RST AVDD AGND PVDD PGND
* AVDD side: inb = not(IN and EN), int = IN and EN; both drive the shifter's pull-downs
XA1 IN EN inb AVDD AGND hv_lvnand2 wn=2 wp=2
XA2 inb int AVDD AGND hv_lvinv wn=2 wp=4
XLS int inb RST ls lsb PVDD PGND hv_ls
* shifter outputs buffered; the dummy on lsb keeps the latch loads equal
XB1 ls ab PVDD PGND hv_inv wn=2 wp=5
XB2 lsb a PVDD PGND hv_inv wn=2 wp=5
* break-before-make: the high side may turn on only once GN is low, the low side only once GP is high
* x = nor(ab, GN): 1 -> GP low (high side on); y = nand(ab, GP): 0 -> GN high (low side on)
XGX ab gn_dly x PVDD PGND hv_nor2 wn=2 wp=8
XGY ab gp_dly y PVDD PGND hv_nand2 wn=4 wp=4
* sensing delay sets the dead time: inverter, res_high_po into MIM, inverter. R 24 kohm (w 0.69 l 48,
* ~343 ohm/sq from a DC run) into 200 fF (10 x 10 um): tau 4.8 ns, ~3.5 ns to the second inverter's
* threshold, plus ~1.5 ns of gates: ~5 ns between the power gates' mid-swings (l 60 gave 5.2-5.9 ns of dead
* time and 4.8-5.8 ns of diode conduction at 87 %: the gates swing in ~0.5 ns, so the diode conducts for
* nearly the whole dead time)
XSN1 GN gn1 PVDD PGND hv_inv wn=1 wp=2.5
XRN gn1 gn2 PGND sky130_fd_pr__res_high_po w=0.69 l=48
XCN gn2 PGND sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XSN2 gn2 gn_dly PVDD PGND hv_inv wn=1 wp=2.5
XSP1 GP gp1 PVDD PGND hv_inv wn=1 wp=2.5
XRP gp1 gp2 PGND sky130_fd_pr__res_high_po w=0.69 l=48
XCP gp2 PGND sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XSP2 gp2 gp_dly PVDD PGND hv_inv wn=1 wp=2.5
* high-side chain, taper 4 from a 10 um gate to the 10 mm pfet (p:n 2.5, inverting five times: GP = not x).
* Stage delay near 0.3 ns at taper ~4 (sizing/delay_inv_pvdd.csv: wn 16/wp 40 into 1 pF 0.30/0.23 ns, wn 64/wp 160
* into 5 pF 0.37/0.28 ns).
* A half-size last stage (taper 8) cost 13 points of efficiency at 87 % duty (78 against 91 %): kept taper 4
XP1 x p1 PVDD PGND hv_inv wn=3 wp=7
XP2 p1 p2 PVDD PGND hv_inv wn=11 wp=28
XP3 p2 p3 PVDD PGND hv_inv wn=45 wp=110 nfn=2 nfp=4
XP4 p3 p4 PVDD PGND hv_inv wn=175 wp=450 nfn=8 nfp=20
XP5 p4 GP PVDD PGND hv_inv wn=700 wp=900 nfn=28 nfp=36 mp=2
* low-side chain, taper 4 to the 6 mm nfet (GN = not y)
XN1 y n1 PVDD PGND hv_inv wn=2 wp=4
XN2 n1 n2 PVDD PGND hv_inv wn=7 wp=16
XN3 n2 n3 PVDD PGND hv_inv wn=27 wp=67 nfn=2 nfp=3
XN4 n3 n4 PVDD PGND hv_inv wn=105 wp=270 nfn=5 nfp=12
XN5 n4 GN PVDD PGND hv_inv wn=430 wp=535 nfn=18 nfp=22 mp=2
* power pair: Ron,p = 5.1 kohm.um / 10000 um = 0.51 ohm, Ron,n = 1.81 kohm.um / 6000 um = 0.30 ohm: 0.81 ohm
* (own DC runs at Vgs 5 V, see hv_inv.spice). 50 um fingers, 1000 um a copy (the kit bins on total W).
* Junctions given: the body diodes carry the coil current in the dead time.
XMP OUT GP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1000 nf=20 m=10 ad=290 as=290 pd=2011.6 ps=2011.6
XMN OUT GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1000 nf=20 m=6 ad=290 as=290 pd=2011.6 ps=2011.6
* estimated wire loads of the power gates' buses (review D11): the 10 mm pfet as 200 fingers of 50 um in rows,
* ~2 mm of gate bus at ~0.15 fF/um; the 6 mm nfet ~1.3 mm
CWGP GP PGND 0.3p
CWGN GN PGND 0.2p
.ends hb_leg
