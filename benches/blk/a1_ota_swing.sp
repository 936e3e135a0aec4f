* a1_ota_swing: A1's output swing at AVDD 1.7 V and 1.8 V (tt, 27 C): the OTA as an inverting amplifier of
* gain -1 (10 Meg in and feedback per side, ideal, so that they hardly load the ~3 Meg output; input CM 1.5 V
* so that its inputs sit at ~1.2 V as in place), ideal CMFB (bench only) holding the output CM at VCM. The
* differential input is swept +-1.6 V; the swing is the range of each output over which the loop error
* |Vout,d + Vin,d| stays below 2 |Vout,d| / 1000 + 0.2 mV, i.e. the open-loop gain stays above ~60 dB.
* Target: 0.45-1.35 V per side at 1.7 V. (With 100 k resistors the load alone took the gain to ~42 dB.)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_ota.spice
.temp 27
.param vdd=1.8
VDD AVDD 0 {vdd}
IIB AVDD IB 10u
VCH CHOP 0 0
VCHB CHOPB AVDD 0
VID VID 0 0
EIP VIP 0 value={1.5 + v(vid)/2}
EIN VIN 0 value={1.5 - v(vid)/2}
* inverting: VIP through R to the OTA's INN (OUTP falls as INN rises), feedback from OUTP to INN
RIP VIP INN 10meg
RFP OUTP INN 10meg
RIN VIN INP 10meg
RFN OUTN INP 10meg
EVC VCTRL 0 value={v(vbnr) + 20*((v(outp)+v(outn))/2 - v(avdd)/2)}
CLP OUTP 0 2p
CLN OUTN 0 2p
XA INP INN OUTP OUTN VCTRL VBNR CHOP CHOPB IB AVDD 0 a1_ota
.control
set num_threads=1
foreach vs 1.7 1.8
  alter VDD dc=$vs
  dc VID -1.6 1.6 0.005
  let err = abs(v(outp)-v(outn)+v(vid))
  let ok = err lt (0.002*abs(v(outp)-v(outn)) + 0.2m)
  let vop = ok*v(outp) + (1-ok)*(v(avdd)/2)
  let vop2 = ok*v(outp) + (1-ok)*(v(avdd)/2)
  let hi = vecmax(vop)
  let lo = vecmin(vop2)
  echo "a1_ota_swing_v_at_avdd_$vs = $&lo $&hi"
end
quit
.endc
.end
