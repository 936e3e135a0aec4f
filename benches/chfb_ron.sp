* chfb_ron: review R1 for the CH_fb path at the corner's models: on-resistance from a bridge output to an R_FB end
* through fb_chopper (its sense-line resistor and filter, and one g5v0d10v5 transmission gate), swept over the
* outputs' whole range 0 to PVDD in each chop state, both sides of the path at the swept level and 1 mV across
* it (DC). Prints the largest value at the rails 0 and PVDD (the two states a PWM output dwells in), the largest
* and least over the whole range (passed only during edges), and the difference between the FBP and FBN paths
* averaged over the two output states (what the PWM feedback sees: the systematic part of the CH_fb mismatch
* term; the kit's mismatch adds to it in the psrr samples).
* Limits (about in signoff/inc/stability.toml): the gain budget's +-0.1 dB for switches and source is 1.2 % of
* R_FB = 1.2 kohm for the whole path; the PSRR budget's CH_fb mismatch, <= 3.0 ohm at res low.
VAVDD AVDD 0 {vdd}
VPVDD PVDD 0 {pvdd}
VEN EN 0 {vdd}
* CHOP = vsel x AVDD, the outputs at vs x PVDD (vsel and vs are stepped in .control)
VSEL sel 0 0
BCHOP CHOP 0 V = v(sel)*v(avdd)
XFB CHOP EN OUTP OUTN FBP FBN CHOPLV CHOPLVB AVDD 0 PVDD 0 fb_chopper
VS s 0 0
BOP OUTP 0 V = v(s)*v(pvdd)
BON OUTN 0 V = v(s)*v(pvdd)
* FBP, FBN = the outputs + 1 mV; VFP, VFN read the path currents
BFP dp 0 V = v(s)*v(pvdd)
VFP FBP dp 1m
BFN dn 0 V = v(s)*v(pvdd)
VFN FBN dn 1m
.control
* chop state 0 (FBP-OUTN, FBN-OUTP), then 1 (FBP-OUTP, FBN-OUTN)
alter VSEL dc = 0
dc VS 0 1 0.01
let rp0 = 1m / (-i(vfp))
let rn0 = 1m / (-i(vfn))
let n = length(rp0)
let m0 = abs((rp0[0] + rp0[n-1])/2 - (rn0[0] + rn0[n-1])/2)
let x0 = max(vecmax(rp0), vecmax(rn0))
let e0 = max(max(rp0[0], rp0[n-1]), max(rn0[0], rn0[n-1]))
let y0 = min(vecmin(rp0), vecmin(rn0))
alter VSEL dc = 1
dc VS 0 1 0.01
let rp1 = 1m / (-i(vfp))
let rn1 = 1m / (-i(vfn))
let n1 = length(rp1)
let m1 = abs((rp1[0] + rp1[n1-1])/2 - (rn1[0] + rn1[n1-1])/2)
let x1 = max(vecmax(rp1), vecmax(rn1))
let e1 = max(max(rp1[0], rp1[n1-1]), max(rn1[0], rn1[n1-1]))
let y1 = min(vecmin(rp1), vecmin(rn1))
let chfb_ron_max_ohm = max(dc1.x0, x1)
let chfb_ron_min_ohm = min(dc1.y0, y1)
let chfb_ron_spread_ohm = chfb_ron_max_ohm - chfb_ron_min_ohm
let chfb_mismatch_ohm = max(dc1.m0, m1)
let chfb_ron_rails_ohm = max(dc1.e0, e1)
echo "chfb_ron_rails_ohm = $&chfb_ron_rails_ohm"
echo "chfb_ron_max_ohm = $&chfb_ron_max_ohm"
echo "chfb_ron_min_ohm = $&chfb_ron_min_ohm"
echo "chfb_ron_spread_ohm = $&chfb_ron_spread_ohm"
echo "chfb_mismatch_ohm = $&chfb_mismatch_ohm"
.endc
.end
