* loopgain: the PWM loop's gain measured in the whole transistor circuit at 0.5 W (review D4), beside the
* linear stand-in of benches/loops.sp (a controlled source and an ideal delay line for comparator and bridge).
* The blocks are wired as cells/jurlo.spice wires them (its wire loads too: keep the two alike), except that the
* feedback path from the bridge outputs to fb_chopper's sense inputs passes through series sources: a differential tone of three frequencies,
* 25 mV a side each (50 mV differential), around the stand-in's unity-gain frequency (359-423 kHz over the
* corners). They are driven by the bridge itself, a real source of ~0.5 ohm, into fb_chopper's 1 kohm sense
* resistor and R_FB (~101 kohm): the impedance ratio is ~5e-6, so T = -Y/X to that accuracy, with
* X = v(fbx_p, fbx_n) on the feedback side and Y = v(outp, outn) on the bridge side (X = Y + injection).
* The bench runs as the power bench does (20 kHz sine for 0.5 W, 8 ohm + 44 uH, PVDD and PGND through
* 50 mohm, CLK at 2.1 MHz) for 125 us; tools/measure.py loopgain takes T at each tone by its whole-period DFT
* over one 100 us window after 25 us: 10 kHz resolution, so the tones sit on odd multiples of 10 kHz (29, 41,
* 57) while the signal's harmonics, the chop (100 kHz), the carrier (2.1 MHz) and all their products sit on
* multiples of 20 kHz; the tones avoid each other's third-order products (2 f1 - f2 etc.). It prints |T| and
* its phase at each tone, the unity-gain frequency and phase margin (interpolated in log f between the two
* tones that bracket |T| = 1; it refuses to extrapolate), and the virtual-ground residue at 20 kHz (review D7:
* S_P - S_N, A1's input after CH_vir).
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
* supplies from power-up, pin drivers and speaker (RST_N released at 7.74 us; settling counted from t = 0)
.include inc/board.sp
.param vinj=25m
Vsp sp incm sin(0 0.425 20e3)
Vsn sn incm sin(0 -0.425 20e3)
Rsp sp inp 100
Rsn sn inn 100
* the circuit, as cells/jurlo.spice wires it
xbias ib_a1 ib_a2 ib_cmp ib_tri vcm avdd 0 bias
xlogic clk rst_n div20 chop en trel avdd 0 chop_clock
xa1 inp inn fbp fbn o1p o1n choplv choplvb en clk ib_a1 vcm avdd 0 a1_core
xa2 o1p o1n o2p o2n en ib_a2 vcm avdd 0 a2
xtri clk trel trip trin vcm ib_tri avdd 0 carrier
xcmp o2p o2n trip trin pwm pwmb ib_cmp avdd 0 comparator
xhb pwm pwmb en outp outn avdd 0 pvdd pgnd hbridge
xfbc chop en fbx_p fbx_n fbp fbn choplv choplvb avdd 0 pvdd pgnd fb_chopper
* jurlo.spice's estimated wire loads of the long nets (review D11)
CWCLK clk 0 120f
CWEN en 0 120f
CWCHOP chop 0 60f
CWTREL trel 0 45f
CWCLV choplv 0 75f
CWCLVB choplvb 0 75f
CWPWM pwm 0 75f
CWPWMB pwmb 0 75f
CWOP outp pgnd 1p
CWON outn pgnd 1p
* the injection: fbx_p - fbx_n = (outp - outn) + 50 mV (sin 290 kHz + sin 410 kHz + sin 570 kHz), from 1 us
Vinjp1 outp ip1 sin(0 {vinj} 290e3 1u)
Vinjp2 ip1 ip2 sin(0 {vinj} 410e3 1u)
Vinjp3 ip2 fbx_p sin(0 {vinj} 570e3 1u)
Vinjn1 outn in1 sin(0 {-vinj} 290e3 1u)
Vinjn2 in1 in2 sin(0 {-vinj} 410e3 1u)
Vinjn3 in2 fbx_n sin(0 {-vinj} 570e3 1u)
* step control as in power.sp: step limit 1 ns and trtol 1
.option trtol=1
.control
save v(outp) v(outn) v(fbx_p) v(fbx_n) v(xa1.sp) v(xa1.sn) v(sp) v(sn)
tran 1n 125u 0 1n
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat v(outp) v(outn) v(fbx_p) v(fbx_n) v(xa1.sp) v(xa1.sn) v(sp) v(sn)
.endc
.end
