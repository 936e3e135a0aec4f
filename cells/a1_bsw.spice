* ---------------------------------------------------------------------------------------------------------------
* a1_bsw.spice: bootstrapped NMOS switch with bounded device stress
* ---------------------------------------------------------------------------------------------------------------
* VIN to VOUT, on while PHI = 1 (PHIB made here by a local inverter, so that the switch's own off/on timing does
* not depend on a second clock line).
* Constant Vgs ~ AVDD (as the chopper paper's input chopper): in the off phase CB is charged to AVDD
* (MC, MB1) and the gate G is held low (MGT/MG1/MG2); in the on phase CB's bottom plate B is tied to VIN (MB2,
* gated by G itself) and its top T drives G through MT, so G = VIN + AVDD * CB/(CB + Cg).
* MT's gate Q follows B (MK at turn-on, MQ once G is high), so every device sees <= AVDD between its
* terminals except the gates of MSW, MB2, MQ and MGT to their grounded body (gate over an inverted channel).
* Turn-on and turn-off transients (docs/failures.md) are held within 1.95 V by three parts:
*   a bottom-plate hold MBH, gated by H = NOT(N1): B stays on AGND while MT charges G from T (a floating B is
*   pulled to the junctions' clamp, -0.5 V), until G has pulled N1 up and MB2 takes B to VIN;
*   a gate pull-down MGT (gate T) - MG1 (gate AVDD) - MG2 (gate PHIB): at turn-off MB1 drops T by VIN as MG2
*   pulls N1 down, so N2 stays under T - Vth and neither cascode holds more than ~1.2 V;
*   PHI through RF and CF (10 kohm, ~10 fF: 0.1 ns): the Miller kick of a1_core's gates takes PHI ~45 mV past
*   AVDD; every device here sees the filtered PHF.
* A DC operating point cannot hold CB's charge: a switch that is on from t = 0 sits at G ~ AVDD (not
* bootstrapped) until it is turned off and on once. a1_core therefore turns one set on while EN = 0.
* The three pfets on T, G and Q (MC, MT, MQP) are standard-threshold: as lvt devices they leaked at ff, 85 C, Q
* rose, MT let go and MC pulled T back to AVDD, so G fell from 2.93 to 1.90 V within 3 us of a 5 us on-phase
* (review D12: CH_vir's on-resistance and the gain at ff_hot); as pfet_01v8 G holds 3.04 V over 5 us there.
* Parameters: wsw switch width (L 0.15), cbw side of the square MIM bootstrap cap (2 fF/um2). Switches are sized
* from their on-resistance, measured over the signal range by benches/chop_ron.sp; device stress by
* benches/blk/bsw_stress.sp. The local inverter: sizing/delay_inv_avdd.csv, wn 0.5 wp 1 into 10 fF, 0.07 ns.
.subckt a1_bsw VIN VOUT PHI AVDD AGND wsw=20 cbw=17
* PHI filter: res_high_po 0.35 um, 590 ohm + 1112 ohm/um: l 8.5 -> 10.0 kohm
XRF PHI PHF AGND sky130_fd_pr__res_high_po_0p35 l=8.5
* CF: 1 um2 of gate oxide, ~8.4 fF above Vth; with the gates on PHF ~10 fF
XCF AGND PHF AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPH PHF PHIB AVDD AGND a1_bsw_inv
* main switch, L min for low Ron (Ron ~ 1/(k' W/L (AVDD - Vth(VIN)))), fingers of 5 um
XMSW VOUT G VIN AGND sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={max(1,floor(wsw/5))} ad={0.29*wsw/2} as={0.29*wsw/2} pd={wsw+0.58*max(1,floor(wsw/5))} ps={wsw+0.58*max(1,floor(wsw/5))}
* bootstrap cap, B (bottom) driven, T (top) floats to VIN + AVDD
XCB T B sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}
* MC: charges T to AVDD while G is low; off (Vgs 0) once G = T. Body on T (the highest node).
XMC T G AVDD T sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MT: connects T to G in the on phase (Vsg = T - Q = AVDD); body on T
XMT G Q T T sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pull-down, each W 1: G discharged in ~0.5 ns. Every node on G and T shares CB's charge, so MGT is the
* only device added there. MGT lvt: while B is held T is only ~1.6 V, and N1, which releases the hold, follows
* G up to T - Vth(MGT); a standard MGT left N1 at ~0.75 V and the hold on ~0.5 ns into MB2's conduction.
XMGT G T N2 AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1 N2 AVDD N1 AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 N1 PHIB AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MB1: bottom plate to AGND in the off phase; MB2: bottom plate to VIN in the on phase (gate G: bootstrapped)
XMB1 B PHIB AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 B G VIN AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBH: sinks the gate's charging current from B at turn-on (~0.5 mA for ~0.2 ns into CH_in's W 30 gate):
* B dips 46 mV at W 2, 25 mV at W 4, 15 mV at W 8 (ff_hot, benches/blk/bsw_stress.sp)
XMBH B H AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XIH N1 H AVDD AGND a1_bsw_hinv
* Q: pulled to B at turn-on (MK, gate PHF) and held at B while G is high (MQ); to AVDD when off (MQP)
XMK Q PHF B AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQ Q G B AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQP Q PHF AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.35 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends a1_bsw

* the local inverter: minimum nfet, pfet twice as wide
.subckt a1_bsw_inv A Y AVDD AGND
XN Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends a1_bsw_inv

* the hold's inverter, N1 to H: a low threshold (lvt nfet, ~4x the pfet), as N1 reaches only ~0.8 V while B is
* held; in the on phase N1 sits at AVDD - Vth (1.25-1.5 V) and H at ~1 mV. The pfet short: a long one let N1's
* rise push H past AVDD through its gate, and B's fall at turn-off pull H under AGND through MBH.
.subckt a1_bsw_hinv A Y AVDD AGND
XN Y A AGND AGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends a1_bsw_hinv
