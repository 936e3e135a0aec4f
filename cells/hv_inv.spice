* hv_inv: shared by hbridge and fb_chopper (PVDD-domain gates and the AVDD gates that feed the shifters).
* Device data used for sizes (own DC runs, tt 27 C, L = 0.5): nfet_g5v0d10v5 at Vgs 5 V: 1.81 kohm.um in triode;
* pfet_g5v0d10v5 at Vsg 5 V: 5.1 kohm.um; nfet_g5v0d10v5 with a 1.8 V gate: 109 uA/um at Vds 2.5 V;
* pfet_g5v0d10v5 saturated at Vsg 5 V: 289 uA/um. Hence p:n = 2.5 for equal edges. (The saturated figures agree with
* sizing/gmid_nfet_g5v0d10v5.csv and gmid_pfet_g5v0d10v5.csv, L 0.5, Vds 2.5 V: 110 uA/um at Vgs 1.8 V, 298 uA/um
* at Vsg 5 V; the triode ones are for switches, which the tables, all in saturation, do not cover.)
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29 nf) for every device.
* PVDD-domain inverter (any supply VP/VN up to 5.5 V)
.subckt hv_inv A Y VP VN wn=1 wp=2.5 nfn=1 nfp=1 mn=1 mp=1
* wn, wp per copy (the kit bins on total W: <= 1000 um a copy), mn, mp parallel copies
XMN Y A VN VN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn} nf={nfn} m={mn} ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29*nfn)} ps={2*(wn+0.29*nfn)}
XMP Y A VP VP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wp} nf={nfp} m={mp} ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29*nfp)} ps={2*(wp+0.29*nfp)}
.ends hv_inv
