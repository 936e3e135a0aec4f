* Jurlo: filterless class-D speaker amplifier, top level. Blocks and ports as in the architecture:
* CH_in + R_IN + CH_vir + A1 + C1 (a1_core) -> A2 integrator -> comparator against the carrier -> H-bridge;
* feedback from the bridge outputs through CH_fb (fb_chopper) and R_FB; chop_clock (RTL, run by d_cosim) makes
* CHOP at CLK/21, EN and TREL (the carrier's release, on a CLK edge). The leaf cells are supplied by the benches
* (signoff lists them); this file only wires.
.subckt jurlo INP INN CLK RST_N DIV20 OUTP OUTN AVDD AGND PVDD PGND
xbias ib_a1 ib_a2 ib_cmp ib_tri vcm AVDD AGND bias
xlogic CLK RST_N DIV20 chop en trel AVDD AGND chop_clock
xa1 INP INN fbp fbn o1p o1n choplv choplvb en CLK ib_a1 vcm AVDD AGND a1_core
xa2 o1p o1n o2p o2n en ib_a2 vcm AVDD AGND a2
xtri CLK trel trip trin vcm ib_tri AVDD AGND carrier
xcmp o2p o2n trip trin pwm pwmb ib_cmp AVDD AGND comparator
xhb pwm pwmb en OUTP OUTN AVDD AGND PVDD PGND hbridge
xfbc chop en OUTP OUTN fbp fbn choplv choplvb AVDD AGND PVDD PGND fb_chopper
* Estimated wire loads of the long nets between blocks (review D11), at ~0.15 fF/um for met1-met3 with fringe
* over the floorplan's distances; a1_core's own nets carry theirs in its extracted layout, the power gates in hbridge.
* CLK: pin to chop_clock, carrier and a1_core's CMFB, ~800 um
CWCLK CLK AGND 120f
* EN: chop_clock to a1_core, a2, hbridge and fb_chopper, ~800 um
CWEN en AGND 120f
* CHOP: chop_clock to fb_chopper, ~400 um
CWCHOP chop AGND 60f
* TREL: chop_clock to the carrier, ~300 um
CWTREL trel AGND 45f
* CHOPLV, CHOPLVB: fb_chopper's replica to a1_core (gating gates, A1's choppers), ~500 um each, side by side
CWCLV choplv AGND 75f
CWCLVB choplvb AGND 75f
* PWM, PWMB: comparator to hbridge, ~500 um each
CWPWM pwm AGND 75f
CWPWMB pwmb AGND 75f
* OUTP, OUTN: bridge to the pads, wide metal (~20 um x 300 um) and the pad: ~1 pF each to PGND
CWOP OUTP PGND 1p
CWON OUTN PGND 1p
* DIV20's pull-down (~0.3 MOhm, ~3 uA when driven high): a floating test pin reads 0. Last in the cell, so that the
* kit's mismatch draws of every other device stay as they were.
XPD DIV20 AVDD AGND AGND sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
