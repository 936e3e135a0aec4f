* hbridge: full bridge for the 8 ohm + 44 uH speaker, AD mode (OUTP from PWM, OUTN from PWMB).
* Needs hv_inv, hv_nand2, hv_nor2, hv_ls, hv_uvlo, hv_lvinv, hv_lvnand2 (cells/hv_*.spice).
* UVLO (hv_uvlo, PVDD domain): until AVDD is up and EN = 1, RUNB resets both shifters, so both legs sit low
* (low sides on, high sides off). Each leg: AVDD gating of PWM with EN, level shifter, break-before-make
* logic that senses the opposite power gate, two taper-4 chains of five inverters, the power pair.
* Gate swing (the kit's V_GS of 5.5 V, review R13): a power device conducting reverse current sits with its far
* terminal past the rail by I*Ron (~0.2 V at 0.37 A), so a full-rail gate would see PVDD + 0.2 V = 5.75 V at
* PVDD 5.5 V. The power gates therefore swing between VGL ~ PVDD/24 and VGH ~ 23/24 PVDD: the last stage of each
* chain reaches a threshold short of the rail through a cascode (fast, most of the charge, to PGND or from PVDD),
* and a small hold device then takes the gate to VGL or VGH. VGL and VGH come from one divider across PVDD that
* RUN switches off: no current while EN = 0 or AVDD is absent (all its nodes then rest at PVDD, a defined state).
* A proportional swing, not PVDD less a fixed drop, so that no process corner at 5.5 V escapes it; at 4.5 V
* (ss_hot) the gates rest at GP 0.25-0.45 V and GN 4.15-4.30 V: Ron,p + Ron,n 1.106 ohm against 1.063 ohm. hb_tran at 87 % (0.41 A back through a conducting device): the power devices' largest
* forward gate drive 5.33 V at ff_hot (5.79 V with full-rail gates), 4.30 V at ss_hot; PWM-to-output delays at
* 50 % unchanged within 0.05 ns.
.subckt hbridge PWM PWMB EN OUTP OUTN AVDD AGND PVDD PGND
XUV EN AVDD RUN RUNB PVDD PGND hv_uvlo
* divider: 1 + 22 + 1 units of 3 kohm (res_high_po w 0.69, ~343 ohm/sq: l 6.03 a unit): 72 kohm, 76 uA at 5.5 V
* while running, VGL = PVDD/24 and VGH = 23/24 PVDD at DC. Each hold edge moves the gate's last ~0.6 V of
* charge into its rail, so the rails sit ~0.1-0.2 V inside those levels while switching; 1:14:1 of 5 kohm left
* GN at 4.1 V at ss_hot (PVDD 4.5 V) and cost 0.6 points of the bridge's efficiency (hb_tran, 87 %).
XRH PVDD VGH PGND sky130_fd_pr__res_high_po w=0.69 l=6.03
XRM VGH VGL PGND sky130_fd_pr__res_high_po w=0.69 l=132.7
XRL VGL vgb PGND sky130_fd_pr__res_high_po w=0.69 l=6.03
XMR vgb RUN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail capacitors: each hold edge dumps ~10 pC; 10 pF (5 MIM units of 30 x 30 um, ~2 pF each) shares it with the
* gate, so the rail and gate step ~0.5 V and settle back over the next ~100 ns through the divider (RC with the
* gate ~ 3 kohm x 35 pF); the drive lost is small, the gate is past the power device's threshold by 3 V by then.
* VGH's capacitor is tied to PVDD so VGH follows the ripple, VGL's to PGND.
XCL VGL PGND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=5
XCH VGH PVDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=5
XLP PWM EN OUTP RUNB AVDD AGND PVDD PGND VGL VGH hb_leg
XLN PWMB EN OUTN RUNB AVDD AGND PVDD PGND VGL VGH hb_leg
.ends hbridge

* one leg: OUT follows IN while EN = 1 and RST = 0; OUT low otherwise
.subckt hb_leg IN EN OUT RST AVDD AGND PVDD PGND VGL VGH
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
* last stage: pull-up as before; the pull-down nfet reaches GP through a pfet cascode whose gate sits at PGND
* (body at its source GP), so the fast edge ends near |Vtp| (~0.9 V); the hold nfet (gate p4) then takes GP to VGL.
* The cascode's gate costs the chain nothing; 2 x 1000 um keeps its Vsg-limited current near the old nfet's while
* GP falls through the power pfet's threshold, where the output moves.
XP5P GP p4 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=900 nf=36 m=2 ad=261 as=261 pd=1820.9 ps=1820.9
XP5N mp p4 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=700 nf=28 m=2 ad=203 as=203 pd=1416.2 ps=1416.2
XP5C mp PGND GP GP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1000 nf=40 m=2 ad=290 as=290 pd=2023.2 ps=2023.2
* hold: 20 um, ~90 ohm at Vgs 5 V into ~15 pF: ~1.4 ns from |Vtp| to VGL
XHL GP p4 VGL PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* low-side chain, taper 4 to the 6 mm nfet (GN = not y)
XN1 y n1 PVDD PGND hv_inv wn=2 wp=4
XN2 n1 n2 PVDD PGND hv_inv wn=7 wp=16
XN3 n2 n3 PVDD PGND hv_inv wn=27 wp=67 nfn=2 nfp=3
XN4 n3 n4 PVDD PGND hv_inv wn=105 wp=270 nfn=5 nfp=12
* last stage: pull-down as before; the pull-up pfet reaches GN through an nfet cascode whose gate sits at PVDD,
* so the fast edge ends a threshold under PVDD; the hold pfet (gate n4) then takes GN to VGH. The cascode's body is
* its source GN (its own p-well in deep n-well, the n-well at PVDD): with the body at PGND its threshold at 4 V of
* source-body bias left GN ~1.5 V short of PVDD and the hold charge pulled VGH 0.3 V low.
XN5N GN n4 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=430 nf=18 m=2 ad=124.7 as=124.7 pd=870.44 ps=870.44
XN5P mn n4 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=535 nf=22 m=2 ad=155.15 as=155.15 pd=1082.76 ps=1082.76
XN5C mn PVDD GN GN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=24 m=2 ad=174 as=174 pd=1213.92 ps=1213.92
* hold: 50 um, ~100 ohm at Vsg 5 V into ~10 pF
XHH GN n4 VGH PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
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
