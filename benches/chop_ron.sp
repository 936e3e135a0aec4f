* chop_ron: review R1 and R5 at the corner's models: on-resistance of CH_in and CH_vir (the a1_chin and a1_chvir
* cells, bootstrapped NMOS switches) over their signal ranges, chopped as in the circuit. Both input terminals of
* each cell ramp together from 0.3 to 1.6 V at 50 mV/us (slow: the bootstrap follows), so each output always has
* one switch on from the ramp (the straight one while CHOP = 0, the crossed one while CHOP = 1). CHOP changes
* every 5 us (10.5 CLK periods, as chop_clock makes it), so no switch is held on longer than in the circuit: at
* ff_hot the bootstrap caps leak, and a switch held on for the whole 26 us ramp had lost its gate drive (118 kohm
* at its end). The straight switches turn on at 0.5 us, a real turn-on that fires their bootstraps.
* 100 uA is forced into each output from 0.7 us (a 1 Gohm keeper holds it near the ramp before):
* Ron = (V(out) - V(in)) / 100 uA, the larger of the cell's two outputs, read in each half-period from 0.3 us
* after a chop to its end (the chop transient itself excluded). 100 uA, not 10: 0.3 mV across 30 ohm sat
* below the solver's tolerance on a 1 V node and read 14-36 ohm from one half-period to the next; 3 mV with
* reltol 1e-5 reads steadily. (CH_in carries up to ~35 uA of signal in the circuit.)
*   ron_chin_max_ohm, ron_chin_delta_ohm: CH_in over 0.45-1.35 V (input CM 0.9 +- 0.2 V plus the 0.5 W
*     signal, 0.21 V a side), its largest value and its change (R5: HD3 from CH_in sits outside the loop).
*   ron_chvir_max_ohm: CH_vir over 0.9-1.5 V (X = 0.8 Vin,cm + 0.1 PVDD = 0.93-1.43 V over the corners).
.param tch=5u
.option reltol=1e-5
VAVDD AVDD 0 {vdd}
VCH CHOP 0 pulse(0 {vdd} {0.5u+tch} 1n 1n {tch-1n} {2*tch})
VCHB CHOPB 0 pwl(0 0 0.5u 0 0.501u {vdd} {0.5u+tch} {vdd} {0.5u+tch+1n} 0 {0.5u+2*tch} 0 {0.5u+2*tch+1n} {vdd}
+ {0.5u+3*tch} {vdd} {0.5u+3*tch+1n} 0 {0.5u+4*tch} 0 {0.5u+4*tch+1n} {vdd} {0.5u+5*tch} {vdd} {0.5u+5*tch+1n} 0)
* common input ramp: t = 1 us + (V - 0.3 V) / 50 mV/us
VIN VIN 0 pwl(0 0.3 1u 0.3 27u 1.6)
XCHIN VIN VIN RP RN CHOP CHOPB AVDD 0 a1_chin
IRP 0 RP pwl(0 0 0.6u 0 0.7u 100u)
IRN 0 RN pwl(0 0 0.6u 0 0.7u 100u)
RKRP RP VIN 1G
RKRN RN VIN 1G
XCHVIR VIN VIN SP SN CHOP CHOPB AVDD 0 a1_chvir
ISP 0 SP pwl(0 0 0.6u 0 0.7u 100u)
ISN 0 SN pwl(0 0 0.6u 0 0.7u 100u)
RKSP SP VIN 1G
RKSN SN VIN 1G
.control
save v(vin) v(rp) v(rn) v(sp) v(sn)
tran 10n 27u 0 20n
let r_in = max((v(rp)-v(vin))/100u, (v(rn)-v(vin))/100u)
let r_vr = max((v(sp)-v(vin))/100u, (v(sn)-v(vin))/100u)
* windows: each half-period from 0.3 us after its chop (chops at 0.5, 5.5, 10.5, 15.5, 20.5, 25.5 us), clipped
* to the range: CH_in 0.45-1.35 V is 4-22 us, CH_vir 0.9-1.5 V is 13-25 us
meas tran a1x max r_in from=4u to=5.5u
meas tran a2x max r_in from=5.8u to=10.5u
meas tran a3x max r_in from=10.8u to=15.5u
meas tran a4x max r_in from=15.8u to=20.5u
meas tran a5x max r_in from=20.8u to=22u
meas tran a1n min r_in from=4u to=5.5u
meas tran a2n min r_in from=5.8u to=10.5u
meas tran a3n min r_in from=10.8u to=15.5u
meas tran a4n min r_in from=15.8u to=20.5u
meas tran a5n min r_in from=20.8u to=22u
meas tran b1x max r_vr from=13u to=15.5u
meas tran b2x max r_vr from=15.8u to=20.5u
meas tran b3x max r_vr from=20.8u to=25u
meas tran b1n min r_vr from=13u to=15.5u
meas tran b2n min r_vr from=15.8u to=20.5u
meas tran b3n min r_vr from=20.8u to=25u
let chin_max = max(max(max(a1x, a2x), max(a3x, a4x)), a5x)
let chin_min = min(min(min(a1n, a2n), min(a3n, a4n)), a5n)
let chvir_max = max(max(b1x, b2x), b3x)
let chvir_min = min(min(b1n, b2n), b3n)
let chin_delta = chin_max - chin_min
echo "ron_chin_max_ohm = $&chin_max"
echo "ron_chin_min_ohm = $&chin_min"
echo "ron_chin_delta_ohm = $&chin_delta"
echo "ron_chvir_max_ohm = $&chvir_max"
echo "ron_chvir_min_ohm = $&chvir_min"
.endc
.end
