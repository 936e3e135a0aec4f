* fb_chopper: CH_fb, four g5v0d10v5 transmission gates between the bridge outputs and the R_FB ends
* (CHOP = 0: FBP-OUTN, FBN-OUTP; CHOP = 1: FBP-OUTP, FBN-OUTN), and the replica that makes CHOPLV/CHOPLVB
* for a1_core's CH_vir. Needs the hv_* cells (cells/hv_*.spice).
* Timing (R4, R7): CHOP (AVDD, on a carrier peak) -> t_pwm replica (RC, ~10 ns: comparator delay; the
* bridge's own shifter and gates are copied by the lanes) -> two identical lanes per phase:
*   switch lane: pre-delay (copy of the replica's AVDD tail) -> shifter -> PVDD drivers -> CH_fb gates
*   replica lane: shifter -> PVDD drivers -> dummy CH_fb gates -> R_FB's RC copy -> PVDD inverter
*                 -> down to AVDD -> "this phase's gates are on" (active low)
*   both replica lanes -> set/reset latch -> CHOPLV and CHOPLVB
* so CH_fb's commutation (current change at the R_FB far end) and CH_vir's (driven by CHOPLV) line up.
* phi and phi-bar are built from the same cells. EN = 0: the straight state (CHOP = 0: FBP-OUTN, FBN-OUTP,
* CHOPLV = 0, CHOPLVB = 1); AVDD absent: the UVLO holds every CH_fb gate off.
* Past the rails (review R13, D1, D12): in the bridge's dead time an output sits a body-diode drop (to 0.95 V)
* past a rail. With full-swing gates and bare 1 kohm sense lines, at ff_hot the off switches conducted up to
* 0.12 mA in each dead time (Vgs 0.64 V with a terminal at -0.64 V) and an on gate saw up to 6.3 V. Two measures
* keep CH_fb inside its ratings at any process and temperature:
*  - the sense lines are RC low-passes (1 kohm into 20 pF, tau 20 ns): a <= 5 ns dead-time excursion reaches
*    <= 0.95 (1 - exp(-5/20)) = 0.21 V at the switches, so an off nfet (gate 0) or pfet (gate PVDD) sees at most
*    ~0.2 V of forward gate drive and the switches' junctions stay off. The RC keeps each sense node's average
*    over a PWM period equal to the output's (the cap carries no average current), so the feedback's in-band
*    content is unchanged; it adds ~3 degrees of loop phase at 400 kHz. Chops land at output pulse centres,
*    where the sense node is not moving, so the RC adds no delay to CH_fb's commutation.
*  - reduced-swing gate drive: nfet gates swing PGND..VGH and pfet gates VGL..PVDD, with VGH = 9/11 PVDD and
*    PVDD - VGL = 9/11 PVDD from one resistor divider (a ratio: no process or temperature in it). An on gate
*    then sees 9/11 PVDD plus what is left of the excursion and the switch's own I R: 4.53 V at tt and 4.96 V
*    at ff_hot at 0.5 W (benches/power.sp, chfb_vgs_v), against the kit's 5.5 V V_GS for g5v0d10v5.
.subckt fb_chopper CHOP EN OUTP OUTN FBP FBN CHOPLV CHOPLVB AVDD AGND PVDD PGND
XUV EN AVDD RUN RUNB PVDD PGND hv_uvlo
* the replica lanes' own hold: AVDD alone (this UVLO's EN tied to AVDD). While EN = 0 they follow phi = 0 and
* phi-bar = 1, so the latch below is set (sb = 0, sa = 1) and A1 sees CHOPLV = 0, CHOPLVB = 1: a defined DC
* state (review D10). Held by EN as well, both lanes would rest at sa = sb = 1, the latch's hold state, with no
* defined DC value, and before the latch both lines rested at 0, which left A1's sink chopper off.
XUVA AVDD AVDD RUNA RUNAB PVDD PGND hv_uvlo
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
* input is tied on (EN acts above); RUNB holds the switch lanes' shifters low while AVDD is absent or EN = 0,
* RUNAB the replica lanes' while AVDD is absent
XPA ph AVDD RUNB ga gab AVDD AGND PVDD PGND VGH VGL fbc_swlane
XPB phb AVDD RUNB gb gbb AVDD AGND PVDD PGND VGH VGL fbc_swlane
XRA ph AVDD RUNAB sa AVDD AGND PVDD PGND VGH VGL fbc_replane
XRB phb AVDD RUNAB sb AVDD AGND PVDD PGND VGH VGL fbc_replane
* CHOPLV/CHOPLVB from the make edge alone (review R7, row skew_asym). FB, and the R_FB current, move when the
* incoming phase's gates turn on (the outgoing nfets break 0.14-0.34 ns earlier). sa (sb) falls once phi's
* (phi-bar's) replica gates are on and R_FB's RC copy has followed; the latch turns that one edge into both
* line edges of a chop and holds through the break-before-make gap (sa = sb = 1). Both chop directions run
* through the same path with the same edge polarities (g up, RC up, sa down), so the rise/fall differences of
* the g5 inverter on AVDD and the VGH inverter's threshold move both directions alike at any process and
* temperature. Before, CH_vir's turn-on came from the outgoing lane's break edge and its turn-off from the
* make edge through that inverter's slow rising edge: CH_vir's switches overlapped 0.4-0.55 ns, each S current
* sat at its midpoint meanwhile, and the skew bench's crossing fell anywhere in it (0.3 ns between the P and N
* sides, of opposite sign in the two directions: skew_asym 0.32-0.33 ns at ss_hot and ff_hot).
* The first latch output (q on phi's make) turns CH_vir's incoming switches on, the second (qb, one NAND later)
* the outgoing ones off; with a1_bsw's turn-on slower than its turn-off, CH_vir breaks 0.1-0.22 ns before it
* makes, the same in both directions (skew.sp, five corners).
XQA sa qb q AVDD AGND hv_lvnand2 wn=2 wp=2
XQB sb q qb AVDD AGND hv_lvnand2 wn=2 wp=2
* sa = sb = 0 only without PVDD (the VGH inverters give 0): nb = 0 then holds CHOPLV = CHOPLVB = 1, every CH_vir
* and CH_in switch off, as before the latch
XNA sa nsa AVDD AGND hv_lvinv wn=0.5 wp=1
XNB sb nsb AVDD AGND hv_lvinv wn=0.5 wp=1
XNN nsa nsb nb AVDD AGND hv_lvnand2 wn=0.5 wp=1
* line drivers tapered ~3x a stage into each line's ~0.4 pF (75 fF route, a1_core's gating, a1_ota's chopper
* gates): rise and fall alike, so the lines keep the latch's order
XO1 qb nb o1 AVDD AGND hv_lvnand2 wn=2 wp=2
XO2 o1 o2 AVDD AGND hv_lvinv wn=2 wp=5
XO3 o2 CHOPLV AVDD AGND hv_lvinv wn=8 wp=20
XOB1 q nb ob1 AVDD AGND hv_lvnand2 wn=2 wp=2
XOB2 ob1 ob2 AVDD AGND hv_lvinv wn=2 wp=5
XOB3 ob2 CHOPLVB AVDD AGND hv_lvinv wn=8 wp=20
* Gate-drive rails: PVDD - 2 units - VGH - 7 units - VGL - 2 units - PGND, res_high_po w 0.69 l 50 (~25 kohm a
* unit at ~343 ohm/sq): 275 kohm, 20 uA at 5.5 V. VGH = 9/11 PVDD = 3.7-4.6 V, VGL = 2/11 PVDD. Thevenin
* ~41 kohm into 20 pF: 0.8 us, well inside a 5 us chop half. A chop draws ~0.15 pF x 4.6 V from each rail
* (the gate loads of the switch and replica lanes): a 35 mV dip, the same for both chop directions.
* VGH decoupled to PGND (nfet Vgs steady), VGL to PVDD (pfet Vsg follows PVDD's ripple); each MIM sees
* <= 4.6 V (kit rating 5.0 V).
XRG1 PVDD rg1 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG2 rg1 VGH PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG3 VGH rg3 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG4 rg3 rg4 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG5 rg4 rg5 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG6 rg5 rg6 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG7 rg6 rg7 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG8 rg7 rg8 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG9 rg8 VGL PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG10 VGL rg10 PGND sky130_fd_pr__res_high_po w=0.69 l=50
XRG11 rg10 PGND PGND sky130_fd_pr__res_high_po w=0.69 l=50
XCGH VGH PGND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
XCGL PVDD VGL sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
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
* sense caps: 20 pF a side (11 MIM units of 30 x 30 um), tau 20 ns with the 1 kohm above. They hold each output's
* charge, not a chopped one (they sit on the output side of CH_fb). Open: each sees up to PVDD + ~0.2 V, past
* the MIM's 5.0 V (SKY130 PDK documentation, Device Details, "MiM capacitors"); a series pair with its middle
* held at PVDD/2 is the next step.
XCSP outps PGND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
XCSN outns PGND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
* CH_fb: nfet 13 um passes 0 V, pfet 36 um passes PVDD: at the 9/11 PVDD gate drive (4.1 V at 5.0 V) about
* 180 ohm each (1.81 kohm.um at Vgs 5 V, 5.1 kohm.um at Vsg 5 V, scaled by (5 - 0.7)/(4.1 - 0.7)): equal
* on-resistance at both output states, ~0.2 % of R_FB. Separate instances (mismatch).
* phi (CHOP = 1): FBP-OUTP, FBN-OUTN
XN1P FBP ga outps PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2
XP1P FBP gab outps PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=36 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
XN1N FBN ga outns PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2
XP1N FBN gab outns PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=36 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
* phi-bar (CHOP = 0): FBP-OUTN, FBN-OUTP
XN0P FBP gb outns PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2
XP0P FBP gbb outns PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=36 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
XN0N FBN gb outps PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2
XP0N FBN gbb outps PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=36 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
.ends fb_chopper

* shifter and drivers of one phase: G (nfet gates) follows IN and EN, GB (pfet gates) is its complement, both
* through two inverters from the two shifter outputs. Drives two TGs: 26 um of nfet and 72 um of pfet gate,
* ~0.13 pF: ~0.3 ns edges. The last stages have reduced swing: G's between PGND and VGH, GB's between VGL and
* PVDD (the pull-down's body on PGND, as drawn without a deep n-well); their inputs swing 0..PVDD, so an off
* pull-up (G) or pull-down (GB) is held by 0.9-1 V of reverse drive, and no gate sees more than PVDD.
.subckt fbc_lane IN EN RST G GB AVDD AGND PVDD PGND VGH VGL
XA1 IN EN inb AVDD AGND hv_lvnand2 wn=2 wp=2
XA2 inb int AVDD AGND hv_lvinv wn=2 wp=4
XLS int inb RST ls lsb PVDD PGND hv_ls
XB1 ls g1 PVDD PGND hv_inv wn=1 wp=2.5
* G: pull-up from VGH (Vsg 3.7-4.6 V: 12 um for the 10 um of a 5 V pull-up), pull-down 4 um as before
XB2N G g1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2P G g1 VGH VGH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XC1 lsb gb1 PVDD PGND hv_inv wn=1 wp=2.5
* GB: pull-down to VGL (Vgs 3.7-4.6 V: 5 um for the 4 um of a 5 V one), pull-up 10 um as before
XC2N GB gb1 VGL PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2P GB gb1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
.ends fbc_lane

* the AVDD tail of the replica lane (PVDD -> AVDD inverter and two AVDD inverters) plus one AVDD inverter
* standing in for the replica's PVDD inverter: a copy that delays the switch lane by the same amount
.subckt fbc_swlane IN EN RST G GB AVDD AGND PVDD PGND VGH VGL
XT1 IN t1 AVDD AGND hv_inv wn=1 wp=4
XT2 t1 t2 AVDD AGND hv_lvinv wn=1 wp=2
XT3 t2 t3 AVDD AGND hv_lvinv wn=1 wp=2
XT4 t3 t4 AVDD AGND hv_lvinv wn=1 wp=2
XL t4 EN RST G GB AVDD AGND PVDD PGND VGH VGL fbc_lane
.ends fbc_swlane

* replica lane: the same lane into a copy of two CH_fb gate loads, then R_FB's RC copy, a PVDD inverter
* (threshold PVDD/2: the midpoint of the FB swing, where the R_FB current commutes), a g5 inverter on AVDD
* (takes the 5 V swing at its gate, gives 0..AVDD), and one AVDD inverter to OUT, which falls when this
* phase's gates turn on (the make edge; fb_chopper's latch makes CHOPLV/CHOPLVB from the two lanes' OUTs).
.subckt fbc_replane IN EN RST OUT AVDD AGND PVDD PGND VGH VGL
XL IN EN RST g gb AVDD AGND PVDD PGND VGH VGL fbc_lane
* dummy gate loads: two TGs' worth, channels tied to the rail each device passes
XDN1 PGND g PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2
XDN2 PGND g PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2
XDP1 PVDD gb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=36 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
XDP2 PVDD gb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=36 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
* R_FB's RC copy: one res_high_po unit like R_FB's (w 1.41, ~12.5 kohm) into a MIM cap (tuned at tt so that
* CHOPLV lands on CH_fb's commutation). g swings 0..VGH, so the inverter that reads it runs from VGH
* (threshold VGH/2, the midpoint of its swing, as PVDD/2 was with full-swing gates)
XRR g r1 PGND sky130_fd_pr__res_high_po w=1.41 l=51
XCR r1 PGND sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XT0 r1 t0 VGH PGND hv_inv wn=1 wp=2.5
XT1 t0 t1 AVDD AGND hv_inv wn=1 wp=4
XT2 t1 OUT AVDD AGND hv_lvinv wn=1 wp=2
.ends fbc_replane
