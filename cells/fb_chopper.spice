* fb_chopper: CH_fb, four g5v0d10v5 transmission gates between the bridge outputs and the R_FB ends
* (CHOP = 0: FBP-OUTN, FBN-OUTP; CHOP = 1: FBP-OUTP, FBN-OUTN), and the replica that makes CHOPLV/CHOPLVB
* for a1_core's CH_vir. Needs the hv_* cells (cells/hv_*.spice).
* Timing (R4, R7): CHOP (AVDD, on a carrier peak) -> t_pwm replica (RC, ~10 ns: comparator delay; the
* bridge's own shifter and gates are copied by the lanes) -> two identical lanes per phase:
*   switch lane: pre-delay (copy of the replica's AVDD tail) -> shifter -> PVDD drivers -> CH_fb gates
*   replica lane: shifter -> PVDD drivers -> dummy CH_fb gates -> R_FB's RC copy -> PVDD inverter
*                 -> down to AVDD -> CHOPLV (phi) / CHOPLVB (phi-bar)
* so CH_fb's commutation (current change at the R_FB far end) and CH_vir's (driven by CHOPLV) line up.
* phi and phi-bar are built from the same cells. EN = 0: the straight state (CHOP = 0: FBP-OUTN, FBN-OUTP,
* CHOPLV = 0, CHOPLVB = 1); AVDD absent: the UVLO holds every CH_fb gate off. Open (R13): gates swing 0/PVDD; in the bridge dead time an output sits a diode drop past a
* rail, so an on gate sees up to PVDD + 0.9 V.
.subckt fb_chopper CHOP EN OUTP OUTN FBP FBN CHOPLV CHOPLVB AVDD AGND PVDD PGND
XUV EN AVDD RUN RUNB PVDD PGND hv_uvlo
* t_pwm replica: comparator (~10 ns) + bridge (PWM to output 3.2 ns at 50 %, hb_tran) ~ 13 ns from CHOP to
* CH_fb's commutation. R 75 kohm (w 0.69 l 150, ~343 ohm/sq) into 200 fF: tau 15 ns, ~8 ns to the inverter
* threshold, plus the lanes' ~3.5 ns (l 120 gave 11.1-11.4 ns in skew.sp)
XD1 CHOP d1 AVDD AGND hv_lvinv wn=1 wp=2
XRD d1 d2 AGND sky130_fd_pr__res_high_po w=0.69 l=150
XCD d2 AGND sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 d2 cd AVDD AGND hv_lvinv wn=1 wp=2
* EN = 0 forces the straight state (phi = 0, phi-bar = 1): CH_fb and CH_vir defined while held
XE1 cd EN ceb AVDD AGND hv_lvnand2 wn=2 wp=2
* phi = delayed CHOP, phi-bar its complement, each through inverters of equal size and load
XD4 ceb ph AVDD AGND hv_lvinv wn=1 wp=2
XD5 ph phb_x AVDD AGND hv_lvinv wn=1 wp=2
XD6 ceb ph_x AVDD AGND hv_lvinv wn=1 wp=2
XD7 ph_x phb AVDD AGND hv_lvinv wn=1 wp=2
* switch lanes (with the pre-delay) and replica lanes (without), phi and phi-bar alike; their own enable
* input is tied on (EN acts above), RUNB holds every shifter low while AVDD is absent
XPA ph AVDD RUNB ga gab AVDD AGND PVDD PGND fbc_swlane
XPB phb AVDD RUNB gb gbb AVDD AGND PVDD PGND fbc_swlane
XRA ph AVDD RUNB CHOPLV AVDD AGND PVDD PGND fbc_replane
XRB phb AVDD RUNB CHOPLVB AVDD AGND PVDD PGND fbc_replane
* Sense-line resistors, 1 kohm per bridge output: in the dead time an output sits a body-diode drop past a
* rail (-0.95 V, PVDD + 0.9 V) and would forward the CH_fb switches' own junctions hard; 1 kohm limits that
* to about 1 mA. They add 1 % to R_FB (gain +0.09 dB). They sit on the output side of CH_fb, so their
* mismatch is NOT chopped: like a CH_fb switch it is a residual R_FB mismatch (PSRR ~ R_FB / dR, budget
* dR <= 3.5 ohm). res_high_po mismatch is 2.06 %/sqrt(w l um2) of the body: one w 1.41 l 3.1 unit gave
* sigma 9.4 ohm a side (13 ohm between sides: 78 dB at 1 sigma, 68 dB at 3). Hence three separate
* w 5.73 l 51.6 units in parallel a side (3.0 kohm each: 345.8/(w + 0.156) + 325 (l + 0.247)/w; 887 um2):
* sigma 0.65 ohm a side, 0.92 ohm between sides, 3 sigma 2.8 ohm.
XRSP1 OUTP outps PGND sky130_fd_pr__res_high_po w=5.73 l=51.6
XRSP2 OUTP outps PGND sky130_fd_pr__res_high_po w=5.73 l=51.6
XRSP3 OUTP outps PGND sky130_fd_pr__res_high_po w=5.73 l=51.6
XRSN1 OUTN outns PGND sky130_fd_pr__res_high_po w=5.73 l=51.6
XRSN2 OUTN outns PGND sky130_fd_pr__res_high_po w=5.73 l=51.6
XRSN3 OUTN outns PGND sky130_fd_pr__res_high_po w=5.73 l=51.6
* CH_fb: nfet 10 um (181 ohm at Vgs 5 V, 1.81 kohm.um) passes 0 V; pfet 28 um (182 ohm, 5.1 kohm.um)
* passes PVDD: equal on-resistance at both output states, ~0.2 % of R_FB. Separate instances (mismatch).
* phi (CHOP = 1): FBP-OUTP, FBN-OUTN
XN1P FBP ga outps PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XP1P FBP gab outps PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=28 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
XN1N FBN ga outns PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XP1N FBN gab outns PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=28 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
* phi-bar (CHOP = 0): FBP-OUTN, FBN-OUTP
XN0P FBP gb outns PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XP0P FBP gbb outns PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=28 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
XN0N FBN gb outps PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XP0N FBN gbb outps PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=28 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
.ends fb_chopper

* shifter and PVDD drivers of one phase: G (nfet gates) follows IN and EN, GB (pfet gates) is its
* complement, both through two inverters from the two shifter outputs. Drives two TGs: 20 um of nfet and
* 56 um of pfet gate, ~0.1 pF: 4/10 um last stage, ~0.3 ns edges.
.subckt fbc_lane IN EN RST G GB AVDD AGND PVDD PGND
XA1 IN EN inb AVDD AGND hv_lvnand2 wn=2 wp=2
XA2 inb int AVDD AGND hv_lvinv wn=2 wp=4
XLS int inb RST ls lsb PVDD PGND hv_ls
XB1 ls g1 PVDD PGND hv_inv wn=1 wp=2.5
XB2 g1 G PVDD PGND hv_inv wn=4 wp=10
XC1 lsb gb1 PVDD PGND hv_inv wn=1 wp=2.5
XC2 gb1 GB PVDD PGND hv_inv wn=4 wp=10
.ends fbc_lane

* the AVDD tail of the replica lane (PVDD -> AVDD inverter and two AVDD inverters) plus one AVDD inverter
* standing in for the replica's PVDD inverter: a copy that delays the switch lane by the same amount
.subckt fbc_swlane IN EN RST G GB AVDD AGND PVDD PGND
XT1 IN t1 AVDD AGND hv_inv wn=1 wp=4
XT2 t1 t2 AVDD AGND hv_lvinv wn=1 wp=2
XT3 t2 t3 AVDD AGND hv_lvinv wn=1 wp=2
XT4 t3 t4 AVDD AGND hv_lvinv wn=1 wp=2
XL t4 EN RST G GB AVDD AGND PVDD PGND fbc_lane
.ends fbc_swlane

* replica lane: the same lane into a copy of two CH_fb gate loads, then R_FB's RC copy, a PVDD inverter
* (threshold PVDD/2: the midpoint of the FB swing, where the R_FB current commutes), a g5 inverter on AVDD
* (takes the 5 V swing at its gate, gives 0..AVDD), and two AVDD inverters to CHOPLV.
.subckt fbc_replane IN EN RST OUT AVDD AGND PVDD PGND
XL IN EN RST g gb AVDD AGND PVDD PGND fbc_lane
* dummy gate loads: two TGs' worth, channels tied to the rail each device passes
XDN1 PGND g PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XDN2 PGND g PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XDP1 PVDD gb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=28 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
XDP2 PVDD gb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=28 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
* R_FB's RC copy: one res_high_po unit like R_FB's (w 1.41, ~12.5 kohm) into a MIM cap (tuned at tt so that
* CHOPLV lands on CH_fb's commutation)
XRR g r1 PGND sky130_fd_pr__res_high_po w=1.41 l=51
XCR r1 PGND sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XT0 r1 t0 PVDD PGND hv_inv wn=1 wp=2.5
XT1 t0 t1 AVDD AGND hv_inv wn=1 wp=4
XT2 t1 t2 AVDD AGND hv_lvinv wn=1 wp=2
XT3 t2 OUT AVDD AGND hv_lvinv wn=2 wp=4
.ends fbc_replane
