* a2_ac: open-loop gain, GBW and phase margin of A2's OTA (a2_ota), tt 27 C.
* Loop broken at the inputs with 1 GH / 1 F (unity DC feedback sets the operating point, the AC drive
* sees the open loop). Output load a side as in place: C2 = 24 pF in series with Rz + R2 = 150 kohm
* to VCM, the comparator's summing resistors (2 x 100 kohm to the carrier,
* 200 kohm) and 0.3 pF of wiring and comparator input.
* run: ngspice -b benches/blk/a2_ac.sp   (from the repository root)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a2.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
Iib AVDD IB 10u
XOTA VIP VIN OP ON IB VCMX AVDD 0 a2_ota
LBP OP VIN 1G
LBN ON VIP 1G
CBP VIP SP 1
CBN VIN SN 1
VSP SP 0 DC 0 AC 0.5
VSN SN 0 DC 0 AC -0.5
RFP OP FP 150k
RFN ON FN 150k
CFP FP VCMX 24p
CFN FN VCMX 24p
RCP OP VCMX 200k
RCN ON VCMX 200k
CLP OP 0 0.3p
CLN ON 0 0.3p
.control
set num_threads=1
op
let iavdd_ua = -i(VAVDD)*1e6
print iavdd_ua
print v(op) v(on) v(vip)
ac dec 40 1 1G
let g = db((v(op)-v(on))/(v(vip)-v(vin)))
let ph = 180/pi*cph((v(op)-v(on))/(v(vip)-v(vin)))
meas ac a0_db find g at=10
meas ac gbw_hz when g=0
meas ac ph_ugf find ph when g=0
let pm = 180 + ph_ugf
echo "a2_dc_gain_db = $&a0_db"
let a2_gbw_mhz = gbw_hz/1e6
let a2_pm_deg = pm
print a2_gbw_mhz a2_pm_deg
.endc
.end
