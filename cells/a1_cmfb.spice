* a1_cmfb: switched-capacitor CMFB of A1 on non-overlapping phases P1/P2 made here from CLK (2.1 MHz).
* CC (0.2 pF) from each output to VCTRL always; CS (0.2 pF) charged to VCM - VBNR in P1 and laid across
* CC (between the output and VCTRL) in P2: in steady state Vocm - VCTRL = VCM - VBNR, i.e. the output CM
* sits at VCM + (VCTRL - VBNR): VBNR must be the sinks' gate voltage at their running current (a1_ota
* sizes that diode from simulation; 25 mV of CM error when it was sized for the nominal current).
* While EN = 0, VCTRL is tied to OUTP, which a1_core joins to OUTN: the sinks are diode-connected on O1's CM
* and carry exactly the sources' current, so O1 sits at a defined CM (0.78 V at ff_cold) with no current into
* VCM (review D10: with VCTRL at VBNR and O1 tied to VCM, the sources' and sinks' difference went into the
* 10 uA VCM follower and dragged VCM to 1.8 V in reset).
* Switches: lvt transmission gates on the top plates (outputs 0.45-1.35 V, VCM 0.9 V), lvt NMOS on the
* bottom plates (VCTRL, VBNR ~ 0.6-0.8 V). Minimum size: they only move CS's charge.
.subckt a1_cmfb OUTP OUTN VCTRL VCM VBNR CLK EN AVDD AGND
* ---- non-overlapping clocks: cross-coupled NOR2 pair, two inverters of delay in each loop ----
* P1 high while CLK is low, P2 high while CLK is high; gap ~ 3 gate delays (~0.1-0.2 ns)
XCKI CLK CLKB AVDD AGND a1_cmfb_inv
XNO1 CLK P2 A1 AVDD AGND a1_cmfb_nor2
XI11 A1 P1B AVDD AGND a1_cmfb_inv
XI12 P1B P1 AVDD AGND a1_cmfb_inv
XNO2 CLKB P1 A2 AVDD AGND a1_cmfb_nor2
XI21 A2 P2B AVDD AGND a1_cmfb_inv
XI22 P2B P2 AVDD AGND a1_cmfb_inv
XENI EN ENB AVDD AGND a1_cmfb_inv
* ---- capacitors: MIM 10 x 10 um ~ 0.2 pF each; CS = CC so VCTRL settles in a few clock cycles ----
XCCP OUTP VCTRL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN OUTN VCTRL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP SPT SPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN SNT SNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- P1: CS top to VCM, bottom to VBNR ----
XT1 VCM SPT P1 P1B AVDD AGND a1_cmfb_tg
XT2 VCM SNT P1 P1B AVDD AGND a1_cmfb_tg
XN1 SPB P1 VBNR AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 SNB P1 VBNR AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- P2: CS across CC (top to the output, bottom to VCTRL) ----
XT3 OUTP SPT P2 P2B AVDD AGND a1_cmfb_tg
XT4 OUTN SNT P2 P2B AVDD AGND a1_cmfb_tg
XN3 SPB P2 VCTRL AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 SNB P2 VCTRL AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- hold: VCTRL to OUTP while EN = 0 (the sinks diode-connected, see above) ----
XNR VCTRL ENB OUTP AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends a1_cmfb

* minimum inverter: the pfet twice the nfet (pfet_01v8 is the weaker device)
.subckt a1_cmfb_inv A Y AVDD AGND
XN Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends a1_cmfb_inv

* NOR2: series pfets twice the inverter's
.subckt a1_cmfb_nor2 A B Y AVDD AGND
XNA Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNB Y B AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPA M A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B M AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends a1_cmfb_nor2

* transmission gate, lvt, minimum: on while C = 1
.subckt a1_cmfb_tg A B C CB AVDD AGND
XN A C B AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP A CB B AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends a1_cmfb_tg
