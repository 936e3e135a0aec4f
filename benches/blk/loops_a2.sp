* loops_a2: phase margin of A2 as the second integrator in place, tt, 27 C.
*   The very a2_fb network (R2, Rz, C2, EN switch) and a2_ota of cells/a2.spice, the loop broken at the
*   OTA's gates with 1 GH / 1 F; the network side keeps a 19 fF stand-in for the pair's gate capacitance
*   (Cgg 18.7 fF at the op).
*   O1 comes from A1, whose C1 feedback makes it a low impedance: ideal sources at VCM here. A2's outputs
*   carry the real comparator (its summing resistors) with TRIP/TRIN at VCM. 1 Gohm across each C2 only
*   fixes the bench's DC point. Loop gain T = -(v(VXPn)-v(VXNn))/(v(VXPg)-v(VXNg)); pm = 180 + phase(T)
*   at |T| = 1.
* run: ngspice -b benches/blk/loops_a2.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a2.spice
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
VEN EN 0 {vdd}
IIB AVDD IB 10u
IIBC AVDD IBC 10u
VO1P O1P 0 {vdd/2}
VO1N O1N 0 {vdd/2}
XFB O1P O1N O2P O2N VXPN VXNN EN AVDD 0 a2_fb
XOTA VXPG VXNG O2P O2N IB VCMX AVDD 0 a2_ota
LBP VXPN VXPG 1G
LBN VXNN VXNG 1G
CGP VXPN 0 19f
CGN VXNN 0 19f
CBP VXPG SP 1
CBN VXNG SN 1
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC -0.5
RDCP O2P VXNN 1G
RDCN O2N VXPN 1G
XCMP O2P O2N VCMX VCMX PWM PWMB IBC AVDD 0 comparator
.control
set num_threads=1
op
print v(O2P) v(O2N) v(VXPG)
ac dec 40 10 1G
let t = -(v(VXPN)-v(VXNN))/(v(VXPG)-v(VXNG))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_100k find tdb at=1e5
meas ac ph_100k find tph at=1e5
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm_a2_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
print t_100k ph_100k ugf_mhz pm_a2_deg
echo "pm_a2_deg = $&pm_a2_deg"
.endc
.end
