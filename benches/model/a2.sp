* ---------------------------------------------------------------------------------------------------------------
* a2.sp: A2's R2, Rz and C2, and its OTA's open-loop gain in place
* ---------------------------------------------------------------------------------------------------------------
* XN: the network a2_fb alone (EN = 1), its VX ends held at VCM: R2 from a 0.1 V DC step on O1 (the current into
* VX), Rz and C2 from the impedance seen from O2 at 133 kHz (the zero, where |1 / (j w C2)| ~ Rz):
* Z = Rz + 1 / (j w C2). Both sides, averaged.
* XA: a2_ota with IB and VCM from the bias cell, its outputs loaded as in place: a2_fb's C2 and Rz to the VX ends
* (an AC ground once the loop is open, O1 at VCM) and the comparator's summing resistors (the comparator cell, the
* carrier at VCM). A servo with a ~0.2 uHz pole holds the differential DC, so the gain is open-loop from 1 Hz up.
* Prints r2, rz (ohm), c2 (F), a2_a0 (V/V, at 1 Hz) and a2_gbw (Hz, |A| = 1).
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b a2.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/a2.spice
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VEN EN 0 {vdd}
XB ib_a1 ib_a2 ib_cmp ib_tri vcm AVDD 0 bias
* the network alone
VO1P n1p 0 {vdd/2 + 0.1}
VO1N n1n 0 {vdd/2 - 0.1}
VXP nxp 0 {vdd/2}
VXN nxn 0 {vdd/2}
VO2P n2p 0 dc {vdd/2} ac 1
VO2N n2n 0 dc {vdd/2} ac 0
XN n1p n1n n2p n2n nxp nxn EN AVDD 0 a2_fb
* the OTA open-loop: inputs at VCM with half the test signal each, less half the servo each
VAC ac 0 dc 0 ac 1
EIP vip 0 value={v(vcm) + 0.5*v(ac) - 0.5*v(srv)}
EIN vin 0 value={v(vcm) - 0.5*v(ac) + 0.5*v(srv)}
GSRV 0 srv value={v(o2p)-v(o2n)}
RSRV srv 0 1
CSRV srv 0 1e6
XA vip vin o2p o2n ib_a2 vcm AVDD 0 a2_ota
VLX lx 0 {vdd/2}
XL lx lx o2p o2n lx lx EN AVDD 0 a2_fb
XC o2p o2n vcm vcm pwm pwmb ib_cmp AVDD 0 comparator
.control
set num_threads=1
op
let r2 = 0.5 * (0.1 / i(vxn) + 0.1 / -i(vxp))
print r2
ac lin 1 133e3 133e3
let zp = 1 / i(vxn)
let rz = real(zp)
let c2 = -1 / (2*pi*133e3*imag(zp))
alter vo2p ac = 0
alter vo2n ac = 1
ac lin 1 133e3 133e3
let zn = 1 / i(vxp)
let rz = 0.5 * (ac1.rz + real(zn))
let c2 = 0.5 * (ac1.c2 - 1 / (2*pi*133e3*imag(zn)))
print rz
print c2
ac dec 20 1 1g
let a = v(o2p) - v(o2n)
let adb = db(a)
meas ac a0_db find adb at=1
meas ac a2_gbw when adb=0
let a2_a0 = 10^(a0_db/20)
print a2_a0
print a2_gbw
.endc
.end
