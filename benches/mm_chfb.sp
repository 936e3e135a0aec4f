* mm_chfb: the CH_fb path's residual on-resistance mismatch after chopping (error budget term ch_fb, paper eq. 2),
* with the kit's mismatch (the row runs two fixed-seed samples a corner). fb_chopper alone, its two outputs held
* together at the bridge's levels: 0 V and PVDD in turn, each for 1 us (both bridge states; the PWM at idle spends
* half its time in each). FBP and FBN are held 50 mV from the output level towards the virtual ground (~1.2 V; the
* real R_FB current, ~12-40 uA, makes 15-50 mV across the 1.2 kohm path), and the path is read as 50 mV over its
* current. The sense resistors sit on the output side of CH_fb, so their mismatch is in the figure, unchopped.
* CHOP is low 0-4 us and 8-12 us (FBP from OUTN, FBN from OUTP) and high 4-8 us (FBP from OUTP, FBN from OUTN);
* the second low half is measured, so every switch has switched once.
*   output P's path: (R(FBN, CHOP = 0) + R(FBP, CHOP = 1)) / 2, output N's: (R(FBP, CHOP = 0) + R(FBN, CHOP = 1)) / 2
*   dr_fb_ohm = | P - N | averaged over the two levels; r_fb_path_ohm: the mean path resistance.
VAVDD AVDD 0 {vdd}
VPVDD PVDD 0 {pvdd}
VEN EN 0 pwl(0 0 0.2u 0 0.201u {vdd})
VCHOP CHOP 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0)
* the output level: 0 in the first microsecond of each 2 us, PVDD in the second
VL OUT 0 pulse(0 {pvdd} 1u 1n 1n {1u-1n} 2u)
ESP FBPS 0 value={v(out) + 0.05*(1 - 2*v(out)/pvdd)}
ESN FBNS 0 value={v(out) + 0.05*(1 - 2*v(out)/pvdd)}
VMP FBPS FBP 0
VMN FBNS FBN 0
XFB CHOP EN OUT OUT FBP FBN CHOPLV CHOPLVB AVDD 0 PVDD 0 fb_chopper
.control
save i(vmp) i(vmn)
tran 2n 12u 0 2n
* CHOP = 1, level 0: 6.5-6.9 us; level PVDD: 7.5-7.9 us.  CHOP = 0, level 0: 10.5-10.9 us; level PVDD: 11.5-11.9 us
meas tran ip1_0 avg i(vmp) from=6.5u to=6.9u
meas tran in1_0 avg i(vmn) from=6.5u to=6.9u
meas tran ip1_h avg i(vmp) from=7.5u to=7.9u
meas tran in1_h avg i(vmn) from=7.5u to=7.9u
meas tran ip0_0 avg i(vmp) from=10.5u to=10.9u
meas tran in0_0 avg i(vmn) from=10.5u to=10.9u
meas tran ip0_h avg i(vmp) from=11.5u to=11.9u
meas tran in0_h avg i(vmn) from=11.5u to=11.9u
* output P: FBN at CHOP = 0, FBP at CHOP = 1; output N: FBP at CHOP = 0, FBN at CHOP = 1
let rp_0 = (0.05/abs(in0_0) + 0.05/abs(ip1_0))/2
let rn_0 = (0.05/abs(ip0_0) + 0.05/abs(in1_0))/2
let rp_h = (0.05/abs(in0_h) + 0.05/abs(ip1_h))/2
let rn_h = (0.05/abs(ip0_h) + 0.05/abs(in1_h))/2
let dr_fb_ohm = abs((rp_0 - rn_0) + (rp_h - rn_h))/2
let r_fb_path_ohm = (rp_0 + rn_0 + rp_h + rn_h)/4
echo "dr_fb_ohm = $&dr_fb_ohm"
echo "r_fb_path_ohm = $&r_fb_path_ohm"
.endc
.end
