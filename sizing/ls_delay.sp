* AVDD-to-PVDD level shifter delay: a cross-coupled pair of pfet_g5v0d10v5 pulled down by nfet_g5v0d10v5 whose
* gates swing 0 to AVDD, output through one PVDD inverter (4/10 um) into a load.
* sizing/tables.py fills in the @...@ fields (pull-down and pull-up W, supplies, load). Delay from the AVDD input mid-swing to the output's.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Va va 0 @AV@
Vp vp 0 @PV@
Vin in 0 pulse(0 @AV@ 2n 0.2n 0.2n 40n 80n)
XPi inb in va va sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNi inb in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XN1 q in 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=@WN@ nf=1 ad={0.29*@WN@} as={0.29*@WN@} pd={2*(@WN@+0.29)} ps={2*(@WN@+0.29)}
XN2 qb inb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=@WN@ nf=1 ad={0.29*@WN@} as={0.29*@WN@} pd={2*(@WN@+0.29)} ps={2*(@WN@+0.29)}
XP1 q qb vp vp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=@WP@ nf=1 ad={0.29*@WP@} as={0.29*@WP@} pd={2*(@WP@+0.29)} ps={2*(@WP@+0.29)}
XP2 qb q vp vp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=@WP@ nf=1 ad={0.29*@WP@} as={0.29*@WP@} pd={2*(@WP@+0.29)} ps={2*(@WP@+0.29)}
XPo y q vp vp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNo y q 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
Cl y 0 @CLOAD@
.ic v(q)=@PV@ v(qb)=0
.control
set num_threads=1
tran 10p 82n
meas tran tr trig v(in) val=@AVH@ rise=1 targ v(y) val=@PVH@ rise=1
meas tran tf trig v(in) val=@AVH@ fall=1 targ v(y) val=@PVH@ fall=1
echo "$&tr $&tf" > @OUT@
.endc
.end
