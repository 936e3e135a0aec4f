* power: gain at 20 kHz and efficiency at 0.5 W into the 8 ohm of the whole circuit (transistors, the logic by
* d_cosim). A 20 kHz differential sine of 0.85 V peak (0.425 V per side around 0.9 V, through 100 ohm per side)
* makes 0.5 W at gain 4: 3.4 V peak across |8 + Ron + 0.1 + j5.53| ohm (0.93 V peak made 0.596 W in the first run
* at tt, the bridge's Ron being under the plan's estimate; review R3 has the modulation depth). Both supplies are
* counted: PVDD through its 50 mohm and AVDD. One 50 us window after 25 us of settling (whole periods of tone,
* chop and carrier), by tools/measure.py: gain_db, pout_w, pin_w, eff_pct and the modulation depth.
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
.param tclk={1/2.1e6}
Vavdd avdd 0 {vdd}
Vpvdd pvdd_src 0 {pvdd}
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05
Vsp sp 0 sin(0.9 0.425 20e3)
Vsn sn 0 sin(0.9 -0.425 20e3)
Rsp sp inp 100
Rsn sn inn 100
Vclk clk 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Vrst rst_n 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+1n} {vdd})
Vdiv div20 0 0
Vload outp nl 0
Rload nl nl2 8
Lload nl2 outn 44u
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
* Step control as in psrr.sp: step limit 1 ns and trtol 1 (a 5 ns limit let the simulator step across a whole
* PWM edge, so some bridge edges landed ~1.1 ns early).
.option trtol=1
.control
save v(outp) v(outn) v(sp) v(sn) v(pvdd_src) v(avdd) i(vload) i(vpvdd) i(vavdd) v(xdut.choplv)
tran 1n 75u 0 1n
let ipvdd = -i(vpvdd)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata power.dat v(outp) v(outn) v(sp) v(sn) v(pvdd_src) v(avdd) i(vload) ipvdd iavdd v(xdut.choplv)
.endc
.end
