* a1_ron: review R1: on-resistance of each chopper switch of a1_core swept over 0.3-1.6 V at tt.
* Each switch is turned on at 0.5 us; its input side then ramps 0.3 -> 1.6 V at 50 mV/us (slow: the
* bootstrap follows), and 10 uA is forced through it from 0.7 us (before that the open switch's far node,
* kept by 1 Gohm, would be driven far out by the current source): Ron = (V(out) - V(in)) / 10 uA. Prints the largest Ron
* in the range each switch serves: CH_in 0.45-1.35 V (and its change there, R5 <= 10 ohm), CH_vir
* 0.9-1.5 V, A1's gate chopper (lvt TG) 0.9-1.5 V, A1's folding-node chopper (lvt PMOS) 1.3-1.6 V,
* the CMFB's output-side TG 0.45-1.35 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_bsw.spice
.include ../../cells/a1_cmfb.spice
.temp 27
.param vdd=1.8
VDD AVDD 0 {vdd}
VPHI PHI 0 PWL(0 0 0.5u 0 0.5001u {vdd})
VON ON 0 {vdd}
VOFF OFF 0 0
* common input ramp: t = 1 us + (V - 0.3 V) / 50 mV/us
VIN VIN 0 PWL(0 0.3 1u 0.3 27u 1.6)
* CH_in switch (as in a1_chin)
XIN VIN OIN PHI AVDD 0 a1_bsw wsw=30 cbw=20
IIN 0 OIN PWL(0 0 0.6u 0 0.7u 10u)
RKIN OIN VIN 1G
* CH_vir switch (as in a1_chvir)
XVR VIN OVR PHI AVDD 0 a1_bsw wsw=6 cbw=11
IVR 0 OVR PWL(0 0 0.6u 0 0.7u 10u)
RKVR OVR VIN 1G
* A1's gate chopper: lvt TG (as in a1_ota)
XTGN VIN ON OTG 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGP VIN OFF OTG AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ITG 0 OTG PWL(0 0 0.6u 0 0.7u 10u)
RKTG OTG VIN 1G
* A1's folding-node chopper: lvt PMOS (as in a1_ota)
XSO VIN OFF OSO AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=1.16 as=2.32 pd=11.2 ps=22.4
ISO 0 OSO PWL(0 0 0.6u 0 0.7u 10u)
RKSO OSO VIN 1G
* CMFB top-plate TG (as in a1_cmfb)
XCT VIN OCT ON OFF AVDD 0 a1_cmfb_tg
ICT 0 OCT PWL(0 0 0.6u 0 0.7u 10u)
RKCT OCT VIN 1G
.save v(vin) v(oin) v(ovr) v(otg) v(oso) v(oct)
.control
set num_threads=1
tran 10n 27u 0 20n
let r_in = (v(oin)-v(vin))/10u
let r_vr = (v(ovr)-v(vin))/10u
let r_tg = (v(otg)-v(vin))/10u
let r_so = (v(oso)-v(vin))/10u
let r_ct = (v(oct)-v(vin))/10u
* 0.45 V at 4 us, 0.9 V at 13 us, 1.3 V at 21 us, 1.35 V at 22 us, 1.5 V at 25 us, 1.6 V at 27 us
meas tran chin_max max r_in from=4u to=22u
meas tran chin_min min r_in from=4u to=22u
meas tran chin_mid find r_in at=13u
meas tran chvir_max max r_vr from=13u to=25u
meas tran chvir_at03 find r_vr at=1.1u
meas tran tg_max max r_tg from=13u to=25u
meas tran so_max max r_so from=21u to=27u
meas tran ct_max max r_ct from=4u to=22u
meas tran chin_03 find r_in at=1.1u
meas tran chin_16 find r_in at=26.9u
meas tran chvir_16 find r_vr at=26.9u
let chin_delta = chin_max - chin_min
echo "ron_chin_max_ohm = $&chin_max"
echo "ron_chin_at_0p9_ohm = $&chin_mid"
echo "ron_chin_delta_ohm = $&chin_delta"
echo "ron_chvir_max_ohm = $&chvir_max"
echo "ron_a1_gate_chopper_max_ohm = $&tg_max"
echo "ron_a1_fold_chopper_max_ohm = $&so_max"
echo "ron_cmfb_tg_max_ohm = $&ct_max"
echo "ron_chin_at_0p3_1p6_ohm = $&chin_03 $&chin_16"
echo "ron_chvir_at_0p3_1p6_ohm = $&chvir_at03 $&chvir_16"
quit
.endc
.end
