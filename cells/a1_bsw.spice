* a1_bsw: bootstrapped NMOS switch, VIN to VOUT, on while PHI = 1 (PHIB made here by a local inverter, so
* that the switch's own off/on timing does not depend on a second clock line).
* Constant Vgs ~ AVDD (as the chopper paper's input chopper): in the off phase CB is charged to AVDD
* (MC, MB1) and the gate G is held low (MG1/MG2); in the on phase CB's bottom plate B is tied to VIN (MB2,
* gated by G itself) and its top T drives G through MT, so G = VIN + AVDD * CB/(CB + Cg).
* MT's gate Q follows B (MK at turn-on, MQ once G is high), so every device sees <= AVDD between its
* terminals except the switch's gate to its grounded body (gate over an inverted channel, as designed).
* A DC operating point cannot hold CB's charge: a switch that is on from t = 0 sits at G ~ AVDD (not
* bootstrapped) until it is turned off and on once. a1_core therefore turns one set on while EN = 0.
* The three pfets on T, G and Q (MC, MT, MQP) are standard-threshold: as lvt devices they leaked at ff, 85 C, Q
* rose, MT let go and MC pulled T back to AVDD, so G fell from 2.93 to 1.90 V within 3 us of a 5 us on-phase
* (review D12: CH_vir's on-resistance and the gain at ff_hot); as pfet_01v8 G holds 3.04 V over 5 us there.
* Parameters: wsw switch width (L 0.15), cbw side of the square MIM bootstrap cap (2 fF/um2). Switches are sized
* from their on-resistance, measured over the signal range by benches/blk/a1_ron.sp; the gm/ID tables in sizing/
* are for devices in saturation (the local inverter: sizing/delay_inv_avdd.csv, wn 1 wp 2 into 50 fF, 0.13-0.16 ns).
.subckt a1_bsw VIN VOUT PHI AVDD AGND wsw=20 cbw=17
XIPH PHI PHIB AVDD AGND a1_bsw_inv
* main switch, L min for low Ron (Ron ~ 1/(k' W/L (AVDD - Vth(VIN)))), fingers of 5 um
XMSW VOUT G VIN AGND sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={max(1,floor(wsw/5))} ad={0.29*wsw/2} as={0.29*wsw/2} pd={wsw+0.58*max(1,floor(wsw/5))} ps={wsw+0.58*max(1,floor(wsw/5))}
* bootstrap cap, B (bottom) driven, T (top) floats to VIN + AVDD
XCB T B sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}
* MC: charges T to AVDD while G is low; off (Vgs 0) once G = T. Body on T (the highest node).
XMC T G AVDD T sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MT: connects T to G in the on phase (Vsg = T - Q = AVDD); body on T
XMT G Q T T sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MG1 (cascode, gate AVDD) + MG2: discharge G in the off phase; the cascode keeps MG2 below AVDD
XMG1 G AVDD N1 AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 N1 PHIB AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MB1: bottom plate to AGND in the off phase; MB2: bottom plate to VIN in the on phase (gate G: bootstrapped)
XMB1 B PHIB AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 B G VIN AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Q: pulled to B at turn-on (MK, gate PHI) and held at B while G is high (MQ); to AVDD when off (MQP)
XMK Q PHI B AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQ Q G B AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQP Q PHI AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.35 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends a1_bsw

* the local inverter: minimum nfet, pfet twice as wide
.subckt a1_bsw_inv A Y AVDD AGND
XN Y A AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP Y A AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends a1_bsw_inv
