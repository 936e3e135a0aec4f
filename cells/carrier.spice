* carrier: differential triangle for the Jurlo PWM modulator.
*   CLK and its inverse (made here) drive res_high_po R_t = 100 kohm into the virtual grounds of a fully
*   differential integrator with MIM C_t = 3.85 pF a side, the loop filter's device types, so the carrier
*   amplitude tracks R_FB C1 over corners (R9). Per side the output moves (AVDD/2 - I/gm) (T/2) / (R_t C_t)
*   = 0.5 Vpp, i.e. 0.5 V peak differential at tt (R_t is 107 kohm with the inverter and heads, and the virtual
*   ground gives up I/gm ~ 30 mV of the 0.9 V drive).
*   TRIP - TRIN rises while CLK is high: the top peak is at CLK's falling edge, the bottom at its rising edge.
*   A res_high_po R_leak = 780 kohm across each C_t (tau 3 us) holds the differential mean (R10): a start
*   error decays as exp(-t/3 us), i.e. 0.5 V -> 0.12 mV by 25 us. CMFB holds the common mode at VCM.
*   Duty (review D13, open): a CLK duty D other than 50 % puts a DC current (2 D - 1) AVDD / R_t into C_t,
*   which the leak holds as a differential mean of ~19 mV per 0.1 % of duty. A 40 pF coupling cap in series
*   with each R_t removed that (gain and efficiency at 48 and 52 % within 0.04 dB and 0.02 % of each other),
*   with it the whole circuit's PSRR at tt fell to 57.4 dB, the 40 and 60 kHz bins at 88 and 67 uV
*   (docs/failures.md; its mode (R_t + R_leak) C_s ~ 35 us is the suspect, not shown), so it is not in this cell.
*   TREL = 0 (reset) shorts each C_t (the outputs sit at the virtual grounds, the start value), with the drives
*   cut off and R_t's ends held at VCM. Start (chop_clock raises TREL on a rising CLK edge, the bottom peak): for
*   the first half period only DP drives and DN stays held at VCM, so TRIP - TRIN rises at half slope from 0 to
*   the top peak and the differential mean starts at ~0 (a full-slope start from 0 at a peak starts it a whole
*   peak off). A latch releases DN at CLK's next fall; until then a cross-connected pair of leaks gives back what
*   the leaks and the OTA's finite gain take from the half-slope ramp, and a sink holds the virtual grounds'
*   common mode. Released while CLK is low, both drives start at once.
*   Current: 10 (IB) + 40 (OTA) + 20 (CMFB) uA static, plus the clock inverters' switching.

* ---------------------------------------------------------------------------------------------
* carrier_ota: single-stage fully differential OTA (the C_t feedback compensates it), lvt NMOS pair at
* the virtual grounds (~AVDD/2), lvt PMOS loads set by a resistive-sense CMFB. CMS (the sense node) and
* CMSG (the CMFB pair's gate) are joined by the carrier; they are two pins so that benches/loops_cm.sp can
* break the common-mode loop there.
.subckt carrier_ota VIP VIN OP ON IB VCM CMS CMSG AVDD AGND
* bias mirror: gm/ID 10 at L=1 (sizing/gmid_nfet_01v8.csv, J 4.75 uA/um): 10 uA -> W 2
XMB0 IB IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 40 uA = 4 x unit
XMT  TL IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=2.32 as=2.32 pd=12.6 ps=12.6
* pair: gm/ID 15 at L=0.5 (sizing/gmid_nfet_01v8_lvt.csv, J 3.1 uA/um): 20 uA -> W 8, gm 0.3 mS:
* loop unity gain gm/(2 pi C_out) ~ 100 MHz, 50 x the carrier, so the virtual grounds stay still
XM1 OP VIN TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
XM2 ON VIP TL AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
* loads: gm/ID 7 at L=2 (sizing/gmid_pfet_01v8_lvt.csv, J 0.87 uA/um): 20 uA -> W 24. L=2, not 1: the
* loads sit 0.25 V further from AVDD than the CMFB diode they copy; at L=1 (V_A ~ 8 V) that was a 3 %
* current error, i.e. 3 mV of output CM error through the CMFB's gm
XM3 OP NCM AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=4 ad=6.96 as=6.96 pd=28 ps=28
XM4 ON NCM AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=4 ad=6.96 as=6.96 pd=28 ps=28
* CMFB sense: 2 x ~530 kohm (w=0.5, 800 um), 0.1 pF feed-forward each
XRS1 OP CMS AGND sky130_fd_pr__res_high_po w=0.5 l=800
XRS2 ON CMS AGND sky130_fd_pr__res_high_po w=0.5 l=800
XCS1 OP CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCS2 ON CMS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* CMFB pair: 2 x 10 uA (a unit each), lvt gm/ID 15 at L=0.5 -> W 4. Single stage, so the loads take the
* diode on the VCM side: a rising CM starves that diode, NCM rises and the loads pull the outputs down.
* Degenerated (review D3): with one shared tail the CM loop crossed 1 at 43-55 MHz with 38-54 deg of margin
* (benches/loops_cm.sp), past the pole of NCM (the diode against the loads' L 2 gates). R_dg = 15 kohm between
* the two halves' sources (no DC through it, so no headroom lost) cuts the pair's gm by 1 + gm R_dg / 2 ~ 2.3:
* 65-105 deg. More (40 kohm: 124-152 deg) left the CM loop too weak to hold the output CM (-7.8 mV at ss_cold
* against -5 mV here; the comparator's sums take the carrier's CM on both sides, so it cancels there).
* res_high_po w=1, l=45: 324 ohm/sq + heads
XMTC1 TC1 IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC2 TC2 IB AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDG TC1 TC2 AGND sky130_fd_pr__res_high_po w=1 l=45
XMC1 NCD CMSG TC1 AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMC2 NCM VCM TC2 AGND sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* diodes: 10 uA each, half a load's width at the same L (loads carry 20 uA), +0.8 %: trims the rest of
* the systematic load-against-diode error (1.1 mV of CM at tt)
XMD1 NCD NCD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12.1 nf=2 ad=3.48 as=3.48 pd=15.2 ps=15.2
XMD2 NCM NCM AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12.1 nf=2 ad=3.48 as=3.48 pd=15.2 ps=15.2
.ends carrier_ota

* ---------------------------------------------------------------------------------------------
* carrier_inv: AVDD inverter, Wn 1 / Wp 2 at L=0.15 (sizing/delay_inv_avdd.csv: 45-50 ps into 10 fF);
* its on-resistance (~1-2 kohm) is 1-2 % of R_t and the same on both sides
.subckt carrier_inv A Y AVDD AGND
XP Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends carrier_inv

* ---------------------------------------------------------------------------------------------
* carrier_net: the integrator's network around the OTA (a cell of its own so that benches/loops_cm.sp
* breaks the differential loop at the OTA's gates with the very same network). DP/DN are the clock drives,
* VGP/VGN the OTA's inputs, TRIP/TRIN its outputs; RSTB = 1 holds the reset.
.subckt carrier_net DP DN VGP VGN TRIP TRIN RSTB AGND
* R_t = 100 kohm a side (res_high_po w=1, l=307: 324 ohm/sq + 330 ohm heads), separate instances
XRTP DN VGN AGND sky130_fd_pr__res_high_po w=1 l=307
XRTN DP VGP AGND sky130_fd_pr__res_high_po w=1 l=307
* C_t = 3.85 pF a side (MIM 43.8 x 43.8 um, 2.0 fF/um2), set by simulation for 0.50 V peak differential
XCTP CNP TRIP sky130_fd_pr__cap_mim_m3_1 W=43.8 L=43.8
XCTN CNN TRIN sky130_fd_pr__cap_mim_m3_1 W=43.8 L=43.8
* R_n = 1/gm of the OTA pair (~3.3 kohm, res_high_po w=1 l=9) in series with C_t: cancels the single-stage
* integrator's feed-forward zero, which otherwise puts a 2 I/gm = 60 mV step on each output at every CLK edge
* (a square wave riding on the triangle: 11 % modulator gain error seen by the comparator)
XRNP VGN CNP AGND sky130_fd_pr__res_high_po w=1 l=9
XRNN VGP CNN AGND sky130_fd_pr__res_high_po w=1 l=9
* R_leak = 780 kohm a side (res_high_po w=0.5, l=1167: 668 ohm/sq): tau = R_leak C_t = 3 us
XRLP VGN TRIP AGND sky130_fd_pr__res_high_po w=0.5 l=1167
XRLN VGP TRIN AGND sky130_fd_pr__res_high_po w=0.5 l=1167
* reset: RSTB = 1 shorts C_t (lvt nfets, gate at AVDD, nodes near AVDD/2: Ron ~ 2 kohm)
XMRP VGN RSTB TRIP AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN VGP RSTB TRIN AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends carrier_net

* ---------------------------------------------------------------------------------------------
.subckt carrier CLK TREL TRIP TRIN VCM IB AVDD AGND
* clock drive: two inverters give DP (in phase with CLK), three give DN (inverse); the one-inverter skew
* (~40 ps) is symmetric at both edges, so it leaves no differential mean
XI1 CLK K1 AVDD AGND carrier_inv
XI2 K1 DPI AVDD AGND carrier_inv
XI3 CLK K3 AVDD AGND carrier_inv
XI4 K3 K4 AVDD AGND carrier_inv
XI5 K4 DNI AVDD AGND carrier_inv
XIR TREL RSTB AVDD AGND carrier_inv
XIR2 RSTB RSTD AVDD AGND carrier_inv
* DN's release latch: RDN = 1 once TREL is high and CLK low. Cleared and set through RSTD, two inverters after
* TREL: TREL comes with CLK's rise, and K6 must be low before the set stack sees it
XI6 CLK K6 AVDD AGND carrier_inv
XLR NX RSTD AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS1 NX RSTD NS AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS2 NS K6 AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLI NX RDN AVDD AGND carrier_inv
* keeper: W 0.42 L 1, ~1/20 of the set stack and ~1/6 of XLR
XLKP NX RDN AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLKN NX RDN AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN RDN RDNB AVDD AGND carrier_inv
* reset: the drives are cut off and R_t's ends held at VCM, so no current flows through R_t while C_t is
* shorted. The series gates (Wn 2 / Wp 4, ~0.4 kohm, the same on both sides) add ~0.4 % to R_t. DN's gates
* follow the latch.
XTDPN DPI RSTD DP AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTDPP DPI RSTB DP AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTDNN DNI RDN DN AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTDNP DNI RDNB DN AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds: W 8, so that a residual current in the first half period drops little of the half drive; DP's the same
* for symmetry
XHDP DP RSTB VCM AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
XHDN DN RDNB VCM AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=12.6 ps=12.6
XNET DP DN VGP VGN TRIP TRIN RSTB AGND carrier_net
* cross-connected leaks, on until DN is released: TRIP to VGP and TRIN to VGN give back the differential current
* that R_leak (C dD/dt = ... - D/R_leak + D/R_x) and the OTA's finite gain (its input error, ~45 mV per V of D,
* through R_t) take from the half-slope ramp: -21 mV of mean at tt without them. R_leak's device, 420 squares
* (~280 kohm) set by simulation at tt (R_leak's own 1167 cancel R_leak alone)
XRXP TRIP XP AGND sky130_fd_pr__res_high_po w=0.5 l=420
XSXP XP RDNB VGP AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRXN TRIN XN AGND sky130_fd_pr__res_high_po w=0.5 l=420
XSXN XN RDNB VGN AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the first half period's common-mode sink: DP alone puts (AVDD - VG)/R_t of common-mode current into the virtual
* grounds; 2 R_t from each to AGND takes it back, so their common mode stays at VCM (else it rose ~0.25 V: the
* pair's drains then ran it into triode, and DN's hold pushed ~2.5 uA into VCM; -20 mV of mean at tt). On
* while TREL = 1 (RSTD) and DN is held (RDNB); 615 squares of R_t's device
XRCP VGP CP AGND sky130_fd_pr__res_high_po w=1 l=615
XSCP1 CP RDNB CP2 AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCP2 CP2 RSTD AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCN VGN CN AGND sky130_fd_pr__res_high_po w=1 l=615
XSCN1 CN RDNB CN2 AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCN2 CN2 RSTD AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OTA: TRIP = OP is driven from VGN (its inverting input); its CM sense CMS drives its CMFB pair (CMSG)
XOTA VGP VGN TRIP TRIN IB VCM CMS CMS AVDD AGND carrier_ota
.ends carrier
