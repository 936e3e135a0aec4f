* a1_cmrr: A1's common-mode rejection at 20 kHz with the kit's mismatch, chopped (error budget term a1_cmrr, the
* chopper paper's eq. 6: PSRR_A1 = 2 CMRR_A1). A1 (a1_ota with its SC CMFB a1_cmfb) as the first integrator: C1
* 20 pF a side, R_IN 25 kohm and R_FB 100 kohm a side as ideal, equal resistors (so that only A1's own mismatch
* converts common mode to differential), inputs at 0.9 V through 100 ohm, FB ends at PVDD/2 (the bridge's mean).
* A test tone at the FB ends, common-mode and then differential, read as O1P - O1N at 20 kHz:
*   CMRR = |H_dm| / |H_cm|, H_cm averaged over the two chop states (A1's chopper swaps its own mismatch, so the
*   in-band common-to-differential gain is the mean of the two static states'), H_dm that of state 0.
* Prints cmrr_db (chopped) and cmrr_static_db (the worse static state, A1 unchopped).
* Stand-ins where .ac has no operating point, as in benches/loops.sp: the SC CMFB's floating VCTRL gets its DC
* through 1 Gohm from a copy of its steady state; a DC-only differential loop (through a 1 MH / 1 F low-pass, at
* 20 kHz ~1e-16 of its DC gain) holds O1's differential DC, which the integrator alone would rail on A1's offset.
VAVDD AVDD 0 {vdd}
VCM VCM 0 {vdd/2}
VCLK CLKH 0 {vdd}
VEN EN 0 {vdd}
.param chs=0
VCH CHOP 0 {vdd*chs}
VCHB CHOPB 0 {vdd*(1-chs)}
IIB AVDD ib 10u
VIN ins 0 0.9
RSP ins rp 100
RSN ins rn 100
RINP rp xp 25k
RINN rn xn 25k
RFBP fbp xp 100k
RFBN fbn xn 100k
* the FB ends: PVDD/2, the test tone, and the DC-only differential loop (O1P up -> FBP up -> O1P down)
LDP o1p dp 1e6
CDP dp 0 1
LDN o1n dn 1e6
CDN dn 0 1
EFBP fbpe 0 value={pvdd/2 + 0.5*(v(dp) - v(dn))}
EFBN fbne 0 value={pvdd/2 - 0.5*(v(dp) - v(dn))}
VTP fbpe fbp dc 0 ac 1
VTN fbne fbn dc 0 ac 1
* A1 and C1 as in a1_core (S_P to the OTA's inverting input)
XOTA xn xp o1p o1n vctrl vbnr CHOP CHOPB ib AVDD 0 a1_ota
C1P xp o1p 20p
C1N xn o1n 20p
XCMFB o1p o1n vctrl VCM vbnr CLKH EN AVDD 0 a1_cmfb
EDC vdct 0 value={v(vbnr) + (v(o1p) + v(o1n))/2 - v(vcm)}
RDC vdct vctrl 1e9
* A2's input in place
R2P o1p VCM 100k
R2N o1n VCM 100k
.control
save v(o1p) v(o1n)
* chop state 0: common mode, then differential
ac lin 1 20k 20k
let vd = v(o1p) - v(o1n)
alter @vtn[acphase] = 180
ac lin 1 20k 20k
let vd = v(o1p) - v(o1n)
* chop state 1
alterparam chs = 1
reset
ac lin 1 20k 20k
let vd = v(o1p) - v(o1n)
alter @vtn[acphase] = 0
ac lin 1 20k 20k
let vd = v(o1p) - v(o1n)
let hdm = mag(ac2.vd)
let hcm = mag((ac1.vd + ac4.vd)/2)
let hcm_static = max(mag(ac1.vd), mag(ac4.vd))
let cmrr_db = db(hdm/hcm)
let cmrr_static_db = db(hdm/hcm_static)
echo "cmrr_db = $&cmrr_db"
echo "cmrr_static_db = $&cmrr_static_db"
.endc
.end
