* hv_ls: shared by hbridge and fb_chopper (PVDD-domain gates and the AVDD gates that feed the shifters).
* Device data used for sizes (own DC runs, tt 27 C, L = 0.5): nfet_g5v0d10v5 at Vgs 5 V: 1.81 kohm.um in triode;
* pfet_g5v0d10v5 at Vsg 5 V: 5.1 kohm.um; nfet_g5v0d10v5 with a 1.8 V gate: 109 uA/um at Vds 2.5 V;
* pfet_g5v0d10v5 saturated at Vsg 5 V: 289 uA/um. Hence p:n = 2.5 for equal edges. (The saturated figures agree with
* sizing/gmid_nfet_g5v0d10v5.csv and gmid_pfet_g5v0d10v5.csv, L 0.5, Vds 2.5 V: 110 uA/um at Vgs 1.8 V, 298 uA/um
* at Vsg 5 V; the triode ones are for switches, which the tables, all in saturation, do not cover.)
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf) for every device.
* AVDD-to-PVDD level shifter: cross-coupled pfet_g5v0d10v5 latch pulled down by nfet_g5v0d10v5 whose gates
* swing 0..AVDD. OUT follows IN. RST (PVDD logic, 1 = hold) pulls OUT low, so the latch powers up defined
* (OUT = 0) while AVDD is absent (IN = INB = 0) or the block is disabled.
.subckt hv_ls IN INB RST OUT OUTB VP VN
* pull-downs: 8 um x 109 uA/um = 0.87 mA at a 1.8 V gate, 3x the 1 um latch pfet's 0.29 mA: the flip is sure
* (sizing/gmid_nfet_g5v0d10v5.csv, L 0.5, Vgs 1.8 V: 110 uA/um; sizing/delay_ls.csv, wn 8 wp 1: 0.24-0.26 ns rise,
* 0.58-0.59 ns fall into 50 fF at PVDD 5.0-5.5 V, where wn 2 wp 2 does not flip at all)
XMN1 OUTB IN VN VN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMN2 OUT INB VN VN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* latch pfets: 1 um, weak enough to lose the fight, strong enough for ~1 ns edges into the next inverter
XMP1 OUTB OUT VP VP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 OUT OUTB VP VP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold: 2 um at Vgs 5 V beats the 1 um latch pfet by ~4x
XMR OUT RST VN VN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hv_ls
