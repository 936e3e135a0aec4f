* a1_ota_ac: A1's open-loop differential gain and GBW at tt, both chop states.
* Load: 2 pF per side, a stand-in for A1's load in place (CMFB caps 0.4 pF, C1 in series with S ~0.3 pF,
* wiring and A2's input). Input CM 1.22 V (X at tt: 0.8 x 0.9 + 0.1 x 5.0). The output CM is held at VCM by
* an ideal CMFB (bench only); the differential DC is held by a servo with a pole at ~0.2 uHz, so that the
* AC gain is open loop at every frequency plotted (1 Hz up). Last: the DC gain with A2's R2 (100 k per side)
* as load, as A1 sees it in place.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_ota.spice
.temp 27
.param vdd=1.8 vicm=1.22 vcm={vdd/2} chop=0
VDD AVDD 0 {vdd}
IIB AVDD IB 10u
VCH CHOP 0 {chop*vdd}
VCHB CHOPB 0 {(1-chop)*vdd}
* inputs: CM + half the AC each, minus half the servo each
VAC AC 0 0 AC 1
EIP INP 0 value={vicm + 0.5*v(ac) - 0.5*v(srv)}
EIN INN 0 value={vicm - 0.5*v(ac) + 0.5*v(srv)}
* servo: srv = (OUTP - OUTN) / (1 + s 1e6) : DC only
GSRV 0 SRV value={v(outp)-v(outn)}
RSRV SRV 0 1
CSRV SRV 0 1e6
* ideal CMFB: VCTRL = VBNR + 20 (Vocm - VCM)
EVC VCTRL 0 value={v(vbnr) + 20*((v(outp)+v(outn))/2 - vcm)}
CLP OUTP 0 2p
CLN OUTN 0 2p
* A2's input resistor R2 (100 k per side to A2's virtual ground at VCM): open at first, 100 k in the last run
VCMR VCMR 0 {vcm}
RLP OUTP VCMR 1e15
RLN OUTN VCMR 1e15
XA INP INN OUTP OUTN VCTRL VBNR CHOP CHOPB IB AVDD 0 a1_ota
.control
set num_threads=1
op
let idd_ua = -i(VDD)*1e6
let vocm = (v(outp)+v(outn))/2
echo "a1_ota_idd_ua = $&idd_ua"
echo "a1_ota_vocm_v = $&vocm"
print v(xa.d1) v(xa.e1) v(xa.tl) v(xa.k1) v(vctrl) v(vbnr) v(xa.vcp) v(xa.vcn) v(xa.vbp)
ac dec 20 1 1g
let a = v(outp)-v(outn)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=10
meas ac gbw when adb=0
meas ac ph_u find aph when adb=0
let pm = 180 + ph_u
echo "a1_ota_dc_gain_db = $&a0_db"
echo "a1_ota_gbw_hz = $&gbw"
echo "a1_ota_pm_deg = $&pm"
alter VCH dc=1.8
alter VCHB dc=0
op
ac dec 20 1 1g
let a = v(outp)-v(outn)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db_ch1 find adb at=10
meas ac gbw_ch1 when adb=0
echo "a1_ota_dc_gain_chop1_db = $&a0_db_ch1"
echo "a1_ota_gbw_chop1_hz = $&gbw_ch1"
* in place: loaded by A2's R2 (a resistive load on a single-stage OTA)
alter VCH dc=0
alter VCHB dc=1.8
alter RLP 100k
alter RLN 100k
op
ac dec 20 1 1g
let a = v(outp)-v(outn)
let adb = db(a)
meas ac a0_db_r2 find adb at=10
echo "a1_ota_dc_gain_r2_load_db = $&a0_db_r2"
quit
.endc
.end
