* icm: review R15 at the corner's models (the row runs at ss_cold): input common-mode range of A2's OTA and of the
* comparator, whose NMOS pairs sit at VCM = AVDD/2 (0.85 V at ss_cold).
*   A2: the a2 cell with O1 (and so, through R2, its OTA's inputs VX) at a swept CM, the comparator's sums
*     (200 kohm to VCM) on its outputs, 1 Gohm from each output to the opposite VX for a DC point (C2 leaves the
*     loop open at DC), a 1 mV differential DC input on O1: its OTA's DC gain O2/VX at each CM from 0.45 to
*     1.25 V, and its supply current (its own AVDD source). The DC gain is gm/gds and hardly moves as the tail
*     starves, so the range is read from the current: a2_icm_low_v, the lowest CM down from VCM at which the
*     supply current is within 4 uA (10 % of the 40 uA tail) of its value at VCM;
*     a2_icm_margin_v = VCM - a2_icm_low_v (VCM itself is where A2's inputs sit: its R2 ties them to O1's CM).
*   comparator: eleven copies, all four inputs at a CM of 0.50 to 1.00 V, the O2 side ramped differentially at
*     11 mV/ns (5.5 mV/ns at the pair, the plan's delay condition) up through zero and back: the delay from
*     each zero crossing to PWM's edge, from PWM's mean over the 40 ns after it (a copy that never switches reads
*     40 ns). cmp_icm_low_v: the lowest CM with both delays <= 10 ns (the plan's
*     budget); cmp_icm_margin_v = VCM - cmp_icm_low_v (the pair's CM is (O2 + TRI)/2, at VCM).
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
*** A2: the whole a2 cell (its R2 and C2 around the OTA), O1 at the swept CM with the test signal on it; 1 Gohm
*** from each output to the opposite VX closes the DC loop that C2 leaves open
IIBA AVDD a_ib 10u
VEN a_en 0 {vdd}
VCMIN a_cm 0 0.9
VSP a_o1p a_cm DC 0.5m
VSN a_o1n a_cm DC -0.5m
VAVDDA AVDDA 0 {vdd}
XA a_o1p a_o1n a_op a_on a_en a_ib VCMX AVDDA 0 a2
RDP a_op xa.vxn 1G
RDN a_on xa.vxp 1G
RLP a_op VCMX 200k
RLN a_on VCMX 200k
*** the comparators: O2P - O2N = vd, ramped at 11 mV/ns through zero at 59.09 ns (up) and 159.09 ns (down)
VD vd 0 pwl(0 -0.1 50n -0.1 68.18n 0.1 150n 0.1 168.18n -0.1)
IIB0 AVDD ib0 10u
VC0 cm0 0 0.5
BP0 op0 0 V = v(cm0) + v(vd)/2
BN0 on0 0 V = v(cm0) - v(vd)/2
XC0 op0 on0 cm0 cm0 pwm0 pwmb0 ib0 AVDD 0 comparator
CL0 pwm0 0 20f
IIB1 AVDD ib1 10u
VC1 cm1 0 0.55
BP1 op1 0 V = v(cm1) + v(vd)/2
BN1 on1 0 V = v(cm1) - v(vd)/2
XC1 op1 on1 cm1 cm1 pwm1 pwmb1 ib1 AVDD 0 comparator
CL1 pwm1 0 20f
IIB2 AVDD ib2 10u
VC2 cm2 0 0.6
BP2 op2 0 V = v(cm2) + v(vd)/2
BN2 on2 0 V = v(cm2) - v(vd)/2
XC2 op2 on2 cm2 cm2 pwm2 pwmb2 ib2 AVDD 0 comparator
CL2 pwm2 0 20f
IIB3 AVDD ib3 10u
VC3 cm3 0 0.65
BP3 op3 0 V = v(cm3) + v(vd)/2
BN3 on3 0 V = v(cm3) - v(vd)/2
XC3 op3 on3 cm3 cm3 pwm3 pwmb3 ib3 AVDD 0 comparator
CL3 pwm3 0 20f
IIB4 AVDD ib4 10u
VC4 cm4 0 0.7
BP4 op4 0 V = v(cm4) + v(vd)/2
BN4 on4 0 V = v(cm4) - v(vd)/2
XC4 op4 on4 cm4 cm4 pwm4 pwmb4 ib4 AVDD 0 comparator
CL4 pwm4 0 20f
IIB5 AVDD ib5 10u
VC5 cm5 0 0.75
BP5 op5 0 V = v(cm5) + v(vd)/2
BN5 on5 0 V = v(cm5) - v(vd)/2
XC5 op5 on5 cm5 cm5 pwm5 pwmb5 ib5 AVDD 0 comparator
CL5 pwm5 0 20f
IIB6 AVDD ib6 10u
VC6 cm6 0 0.8
BP6 op6 0 V = v(cm6) + v(vd)/2
BN6 on6 0 V = v(cm6) - v(vd)/2
XC6 op6 on6 cm6 cm6 pwm6 pwmb6 ib6 AVDD 0 comparator
CL6 pwm6 0 20f
IIB7 AVDD ib7 10u
VC7 cm7 0 0.85
BP7 op7 0 V = v(cm7) + v(vd)/2
BN7 on7 0 V = v(cm7) - v(vd)/2
XC7 op7 on7 cm7 cm7 pwm7 pwmb7 ib7 AVDD 0 comparator
CL7 pwm7 0 20f
IIB8 AVDD ib8 10u
VC8 cm8 0 0.9
BP8 op8 0 V = v(cm8) + v(vd)/2
BN8 on8 0 V = v(cm8) - v(vd)/2
XC8 op8 on8 cm8 cm8 pwm8 pwmb8 ib8 AVDD 0 comparator
CL8 pwm8 0 20f
IIB9 AVDD ib9 10u
VC9 cm9 0 0.95
BP9 op9 0 V = v(cm9) + v(vd)/2
BN9 on9 0 V = v(cm9) - v(vd)/2
XC9 op9 on9 cm9 cm9 pwm9 pwmb9 ib9 AVDD 0 comparator
CL9 pwm9 0 20f
IIB10 AVDD ib10 10u
VC10 cm10 0 1.0
BP10 op10 0 V = v(cm10) + v(vd)/2
BN10 on10 0 V = v(cm10) - v(vd)/2
XC10 op10 on10 cm10 cm10 pwm10 pwmb10 ib10 AVDD 0 comparator
CL10 pwm10 0 20f
.control
* A2's DC gain against its input CM (a 1 mV differential DC input on O1)
dc VCMIN 0.45 1.25 0.01
let vcmv = v(vcmx)[0]
echo "vcm_v = $&vcmv"
let cmlist = v(a_cm)
let glist = db((v(a_op)-v(a_on))/(v(xa.vxp)-v(xa.vxn)))
* A2's supply current: 10 (IB) + 40 (tail) + 160 (stage 2) + 20 (CMFB) uA at tt; only the tail's part moves
* with the input CM, so a drop in it is the pair's tail leaving saturation
let ilist = -i(vavdda)
* gain at VCM: the nearest point of the list
let kv = floor((vcmv - 0.45)/0.01 + 0.5)
let gref = glist[kv]
let iref = ilist[kv]
let low = cmlist[kv]
let k = kv
while k >= 0
  if ilist[k] >= iref - 4u
    let low = cmlist[k]
  else
    break
  end
  let k = k - 1
end
let a2_margin = vcmv - low
let irefu = iref*1e6
echo "a2_gain_at_vcm_db = $&gref"
echo "a2_supply_at_vcm_ua = $&irefu"
echo "a2_icm_low_v = $&low"
echo "a2_icm_margin_v = $&a2_margin"
* the comparators' delays
tran 0.02n 200n 0 0.02n
let half = v(avdd)[0]/2
let clow = 2
let kbad = 0
meas tran ar0 avg v(pwm0) from=59.09n to=99.09n
meas tran af0 avg v(pwm0) from=159.09n to=199.09n
let dl0 = max(40*(1 - ar0/(2*half)), 40*af0/(2*half))
meas tran ar1 avg v(pwm1) from=59.09n to=99.09n
meas tran af1 avg v(pwm1) from=159.09n to=199.09n
let dl1 = max(40*(1 - ar1/(2*half)), 40*af1/(2*half))
meas tran ar2 avg v(pwm2) from=59.09n to=99.09n
meas tran af2 avg v(pwm2) from=159.09n to=199.09n
let dl2 = max(40*(1 - ar2/(2*half)), 40*af2/(2*half))
meas tran ar3 avg v(pwm3) from=59.09n to=99.09n
meas tran af3 avg v(pwm3) from=159.09n to=199.09n
let dl3 = max(40*(1 - ar3/(2*half)), 40*af3/(2*half))
meas tran ar4 avg v(pwm4) from=59.09n to=99.09n
meas tran af4 avg v(pwm4) from=159.09n to=199.09n
let dl4 = max(40*(1 - ar4/(2*half)), 40*af4/(2*half))
meas tran ar5 avg v(pwm5) from=59.09n to=99.09n
meas tran af5 avg v(pwm5) from=159.09n to=199.09n
let dl5 = max(40*(1 - ar5/(2*half)), 40*af5/(2*half))
meas tran ar6 avg v(pwm6) from=59.09n to=99.09n
meas tran af6 avg v(pwm6) from=159.09n to=199.09n
let dl6 = max(40*(1 - ar6/(2*half)), 40*af6/(2*half))
meas tran ar7 avg v(pwm7) from=59.09n to=99.09n
meas tran af7 avg v(pwm7) from=159.09n to=199.09n
let dl7 = max(40*(1 - ar7/(2*half)), 40*af7/(2*half))
meas tran ar8 avg v(pwm8) from=59.09n to=99.09n
meas tran af8 avg v(pwm8) from=159.09n to=199.09n
let dl8 = max(40*(1 - ar8/(2*half)), 40*af8/(2*half))
meas tran ar9 avg v(pwm9) from=59.09n to=99.09n
meas tran af9 avg v(pwm9) from=159.09n to=199.09n
let dl9 = max(40*(1 - ar9/(2*half)), 40*af9/(2*half))
meas tran ar10 avg v(pwm10) from=59.09n to=99.09n
meas tran af10 avg v(pwm10) from=159.09n to=199.09n
let dl10 = max(40*(1 - ar10/(2*half)), 40*af10/(2*half))
* the lowest CM of the contiguous run of copies, down from 1.0 V, whose delays are all <= 10 ns
if kbad = 0
  if dl10 <= 10
    let clow = 1.0
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl9 <= 10
    let clow = 0.95
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl8 <= 10
    let clow = 0.9
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl7 <= 10
    let clow = 0.85
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl6 <= 10
    let clow = 0.8
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl5 <= 10
    let clow = 0.75
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl4 <= 10
    let clow = 0.7
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl3 <= 10
    let clow = 0.65
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl2 <= 10
    let clow = 0.6
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl1 <= 10
    let clow = 0.55
  else
    let kbad = 1
  end
end
if kbad = 0
  if dl0 <= 10
    let clow = 0.5
  else
    let kbad = 1
  end
end
let cmp_margin = dc1.vcmv - clow
echo "cmp_delay_at_0p85_ns = $&dl7"
echo "cmp_delay_at_0p75_ns = $&dl5"
echo "cmp_icm_low_v = $&clow"
echo "cmp_icm_margin_v = $&cmp_margin"
.endc
.end
