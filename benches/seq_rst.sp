* seq_rst: RST_N released at several CLK phases (review R12; D6). From power-up (benches/inc/board.sp), inputs
* shorted through their 100 ohm to 0.9 V; RST_N rises at 16 + rstph CLK periods, once the bias has settled (the
* row sweeps rstph over the CLK period). The carrier's release TREL then rises on the second rising CLK edge (the
* reset synchroniser, rtl/chop_clock.sv: 18 CLK periods in at every rstph), EN 3 CLK periods later and CHOP's
* first edge 1 period after EN; a1_core's chop arrives ~t_pwm later through fb_chopper's replica, and the
* integrators leave their reset. The run ends at 21.5 us, past the second chop (~20.5 us).
* tools/measure.py seq prints the largest |average| of OUTP - OUTN over 1 us windows from 16 to 44 CLK periods (a
* DC step on the speaker at the start) and the peak PVDD current. D6: CH_in's crossed switches (PHB: xchin.xs3,
* xchin.xs4), on while EN = 0 unbootstrapped, turn off at EN's rise and on again at the first chop, with ~t_pwm +
* the replica's delay to recharge their bootstrap caps.
* The bench prints their gate-to-input voltage 30 ns into the first chop (chin_boot_first_v, the worse of the two)
* and into the second (chin_boot_second_v), and the ratio (chin_boot_ratio).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
.param rstph=0.25
.include inc/board.sp
.param trel={(16+rstph)*tclk}
Rsp incm inp 100
Rsn incm inn 100
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
.option trtol=1
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
* bypass: a device is not evaluated again while its terminals stand still; 0.42-0.93x the CPU at tt,
* figures within 0.5 % (docs/runtime.md, runs BY1 and BY2)
.option bypass=1
* a1_core's inner nodes are named as in its extracted netlist, which signoff simulates (the drawn a1_core: an
* inner net x1/n reads xdut.xa1.x1_n); `signoff sim --schematic` would need the dotted names.
.control
save v(outp) v(outn) i(vpvdd) v(avdd) v(xdut.en) v(xdut.xa1.phb) v(inp) v(inn)
save v(xdut.xa1.xchin_xs3_g) v(xdut.xa1.xchin_xs4_g)
tran 1n 21.5u 0 1n
let ipvdd = -i(vpvdd)
* the first two rises of PHB after EN's rise: the first and second chops that turn the crossed switches on
let vh = vecmax(v(avdd))/2
meas tran ten when v(xdut.en)=$&vh rise=1
meas tran tc1 when v(xdut.xa1.phb)=$&vh rise=1 td=$&ten
meas tran tc2 when v(xdut.xa1.phb)=$&vh rise=2 td=$&ten
let b3 = v(xdut.xa1.xchin_xs3_g) - v(inp)
let b4 = v(xdut.xa1.xchin_xs4_g) - v(inn)
let ta1 = tc1 + 30e-9
let ta2 = tc2 + 30e-9
meas tran b31 find b3 at=$&ta1
meas tran b41 find b4 at=$&ta1
meas tran b32 find b3 at=$&ta2
meas tran b42 find b4 at=$&ta2
let chin_boot_first_v = min(b31, b41)
let chin_boot_second_v = min(b32, b42)
let chin_boot_ratio = chin_boot_first_v / chin_boot_second_v
let t_en_chop_ns = (tc1 - ten)*1e9
echo "t_en_chop_ns = $&t_en_chop_ns"
echo "chin_boot_first_v = $&chin_boot_first_v"
echo "chin_boot_second_v = $&chin_boot_second_v"
echo "chin_boot_ratio = $&chin_boot_ratio"
set wr_singlescale
set wr_vecnames
wrdata seq_rst.dat v(outp) v(outn) ipvdd
.endc
.end
