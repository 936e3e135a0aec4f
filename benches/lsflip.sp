* lsflip: do the AVDD-to-PVDD level shifters of hbridge and fb_chopper flip every time? (second review, case 2:
* a latching shifter is hardest at slow process, -40 C, low AVDD and high PVDD, a pairing that no locked corner
* makes; the project's row runs this at ss_cold with PVDD raised to 5.5 V plus ripple.) The bridge is driven by
* a 2.1 MHz PWM at 50 % into the speaker load; the feedback chopper is toggled at 1.05 MHz (faster than in use, so
* that a short run sees many edges). tools/measure.py flips counts missed output edges against the input edges
* from 2 us to 12 us (21 PWM periods, 10.5 chop periods) and prints ls_missed.
.include ../cells/hv_inv.spice
.include ../cells/hv_nand2.spice
.include ../cells/hv_nor2.spice
.include ../cells/hv_ls.spice
.include ../cells/hv_uvlo.spice
.include ../cells/hv_lvinv.spice
.include ../cells/hv_lvnand2.spice
.param tclk={1/2.1e6}
Vavdd avdd 0 {vdd}
Vpvdd pvdd_src 0 {pvdd}
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05
Ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})
Vpwm pwm 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Vpwmb pwmb 0 pulse({vdd} 0 0 100p 100p {tclk/2-100p} {tclk})
Vchop chop 0 pulse(0 {vdd} 0 100p 100p {tclk-100p} {2*tclk})
Vload outp nl 0
Rload nl nl2 8
Lload nl2 outn 44u
Xhb pwm pwmb en outp outn avdd 0 pvdd pgnd hbridge
* the chopper switches bridge-like static outputs (OUTP at PVDD, OUTN at PGND) onto R_FB (100 kohm to the virtual
* ground at ~1.1 V): FBP then follows CHOP, FBN its inverse
Vx vx 0 1.1
Rfp fbp vx 100k
Rfn fbn vx 100k
Xfb chop en pvdd pgnd fbp fbn choplv choplvb avdd 0 pvdd pgnd fb_chopper
.control
save v(outp) v(outn) v(fbp) v(fbn) v(choplv) v(pwm) v(pwmb) v(chop)
tran 1n 12u
set wr_singlescale
set wr_vecnames
wrdata lsflip.dat v(pwm) v(outp) v(pwmb) v(outn) v(chop) v(fbp) v(choplv)
.endc
.end
