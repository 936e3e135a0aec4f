* bias_dc: operating point of the bias cell at tt: branch currents into diode loads, VCM, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.temp 27
.param vdd=1.8
VDD AVDD 0 {vdd}
Xb IA1 IA2 ICMP ITRI VCM AVDD 0 bias
* consumer-like loads: 0 V ammeters into diode-connected nfets (as a consumer's IB pin)
VA1 IA1 DA1 0
VA2 IA2 DA2 0
VA3 ICMP DA3 0
VA4 ITRI DA4 0
XD1 DA1 DA1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 DA2 DA2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 DA3 DA3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 DA4 DA4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let ib1 = i(VA1)*1e6
let ib2 = i(VA2)*1e6
let ib3 = i(VA3)*1e6
let ib4 = i(VA4)*1e6
let vcm = v(VCM)
let idd = -i(VDD)*1e6
echo "bias_ib_a1_ua = $&ib1"
echo "bias_ib_a2_ua = $&ib2"
echo "bias_ib_cmp_ua = $&ib3"
echo "bias_ib_tri_ua = $&ib4"
echo "bias_vcm_v = $&vcm"
echo "bias_idd_ua = $&idd"
quit
.endc
.end
