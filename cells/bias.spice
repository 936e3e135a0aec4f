* bias: constant-gm reference with start-up, four 10 uA branches sourced out of IB_*, and VCM = AVDD/2
* filtered and buffered. Target <= 100 uA from AVDD.
*
* Core: beta multiplier. MNA (1 unit) and MNB (4 units, K = 4) carry equal currents set by the PMOS mirror
* MPA/MPB; RS in MNB's source sets gm(MNA) = 2 (1 - 1/sqrt K) / RS = 1/RS, i.e. I ~ 10 uA for RS ~ 8 k.
* Start-up: the long pfet MPST keeps node ST high while the core is off; MNS0 then pulls the PMOS gate line
* PG low until current flows and MNST (gate on NG) discharges ST. MNS0 is off in normal operation.
* VCM: a res_high_po divider (2 x 400 k, 2.25 uA) filtered by CVF, buffered by a 10 uA 5-transistor follower
* with an lvt NMOS pair (input at 0.9 V, review R15) and held by CVCM against the SC CMFB kicks of A1.
.subckt bias IB_A1 IB_A2 IB_CMP IB_TRI VCM AVDD AGND
* ---- core ----
* gm/ID ~ 12 at L=2 (sizing/gmid_nfet_01v8.csv, L 2, vgs 0.725, 1.9 uA/um): 10 uA -> W 4 um (L 2 for low lambda)
XMNA NG NG AGND AGND sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4: four units of MNA, each its own instance (matched to MNA)
XMNB1 PG NG NS AGND sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 PG NG NS AGND sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB3 PG NG NS AGND sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB4 PG NG NS AGND sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS: gm(MNA) = 1/RS; 10 uA at gm/ID ~ 12 -> gm 120 uS -> RS ~ 8.8 k (res_high_po w 1.41: 221 + 230.5*(l+0.25))
XRS NS AGND AGND sky130_fd_pr__res_high_po w=1.41 l=38
* PMOS mirror, lvt for headroom at 1.7 V: gm/ID ~ 8 at L=2 (sizing/gmid_pfet_01v8_lvt.csv, L 2, 0.59 uA/um): 10 uA -> W 16
XMPA NG PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
XMPB PG PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
* ---- start-up ----
* weak pull-up, < 1 uA: two pfet_01v8_lvt W 0.42 L 8 in series (the model's longest bin) with AGND on the gates
XMPST1 STM AGND AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPST2 ST AGND STM AVDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sensor: with NG at ~0.7 V it sinks several uA, far above the pull-up, so ST sits near AGND when running
XMNST ST NG AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick: pulls PG low while ST is high
XMNS0 PG ST AGND AGND sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- output branches: 10 uA each, copies of MPA ----
XMO1 IB_A1 PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
XMO2 IB_A2 PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
XMO3 IB_CMP PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
XMO4 IB_TRI PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
* ---- VCM ----
* divider: two equal res_high_po units w 0.35 l 400 (~400 k each, 2.25 uA at 1.8 V)
XRD1 AVDD VDIV AGND sky130_fd_pr__res_high_po w=0.35 l=400
XRD2 VDIV AGND AGND sky130_fd_pr__res_high_po w=0.35 l=400
* filter: 200 k Thevenin x 5 pF -> 160 kHz (MIM 50 x 50 um)
XCVF VDIV AGND sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* follower: lvt pair, gm/ID ~ 15 at L=1 (sizing/gmid_nfet_01v8_lvt.csv, L 1, 1.79 uA/um): 5 uA -> W 3
XMF1 FD VDIV FT AGND sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMF2 VCM VCM FT AGND sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tail: 10 uA, same size as MNA (mirrors NG)
XMFT FT NG AGND AGND sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load mirror: 5 uA each, gm/ID ~ 8 at L=1 (sizing/gmid_pfet_01v8_lvt.csv, L 1, 1.40 uA/um) -> W 4
XMF3 FD FD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF4 VCM FD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold cap on VCM: 2 pF (MIM 32 x 32 um) against A1's SC CMFB charge kicks; the follower is stable into any C
XCVCM VCM AGND sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends bias
