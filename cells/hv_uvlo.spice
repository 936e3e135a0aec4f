* hv_uvlo: shared by hbridge and fb_chopper (PVDD-domain gates and the AVDD gates that feed the shifters).
* Device data used for sizes (own DC runs, tt 27 C, L = 0.5): nfet_g5v0d10v5 at Vgs 5 V: 1.81 kohm.um in triode;
* pfet_g5v0d10v5 at Vsg 5 V: 5.1 kohm.um; nfet_g5v0d10v5 with a 1.8 V gate: 109 uA/um at Vds 2.5 V;
* pfet_g5v0d10v5 saturated at Vsg 5 V: 289 uA/um. Hence p:n = 2.5 for equal edges. (The saturated figures agree with
* sizing/gmid_nfet_g5v0d10v5.csv and gmid_pfet_g5v0d10v5.csv, L 0.5, Vds 2.5 V: 110 uA/um at Vgs 1.8 V, 298 uA/um
* at Vsg 5 V; the triode ones are for switches, which the tables, all in saturation, do not cover.)
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf) for every device.
* PVDD-domain UVLO: RUN = 1 only while AVDD is up (above ~1 V, one g5 nfet threshold plus margin) and EN = 1.
* A weak long pfet pulls U up; two series nfet_g5v0d10v5 (gates EN and AVDD) pull it down. ~5 uA from PVDD
* while running, none while held.
.subckt hv_uvlo EN AVDD RUN RUNB VP VN
* pull-up: W 0.42 / L 8: ~5 uA at Vsg 5 V (289 uA/um at L 0.5, scaled by L)
XMPU U VN VP VP sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-downs: 2 um each, ~0.2 mA at a 1.8 V gate, 40x the pull-up: U sits near 0 while running
XMNE U EN m VN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA m AVDD VN VN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-threshold first inverter (weak pfet) so a slowly rising U flips it late and cleanly
XI1 U RUN VP VN hv_inv wn=2 wp=0.5
XI2 RUN RUNB VP VN hv_inv wn=1 wp=2.5
.ends hv_uvlo
