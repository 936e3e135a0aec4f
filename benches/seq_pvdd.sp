* seq_pvdd: PVDD ramped up with AVDD absent (review R12). AVDD is held at 0 (its regulator off), so CLK and RST_N
* are low (their drivers sit in the AVDD domain); PVDD rises from 0 to {pvdd} in 2 us (the fast end: the largest
* dv/dt on the PVDD-domain gates and latches) and stays 4 us. The PVDD-domain UVLO must hold both legs low (low
* sides on) and CH_fb off from the first volt of PVDD: no leg high into the coil, no shoot-through, no average
* across the speaker. tools/measure.py seq prints the largest |average| of OUTP - OUTN over 1 us windows and the
* peak PVDD current (through the 50 mohm pin). Also the highest OUTP and OUTN (a leg that goes high shows here).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
Vavdd avdd 0 0
Vpvdd pvdd_src 0 pwl(0 0 0.5u 0 2.5u {pvdd})
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05
Vcm incm 0 0
Rsp incm inp 100
Rsn incm inn 100
* CLK, RST_N, DIV20: their drivers are unpowered; 200 ohm to 0 (review D11's source impedance)
Rclk clk 0 200
Rrst rst_n 0 200
Rdiv div20 0 200
Vload outp nl 0
Rload nl nl2 8
Lload nl2 outn 44u
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
.option trtol=1
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
* bypass: a device is not evaluated again while its terminals stand still; 0.42-0.93x the CPU at tt,
* figures within 0.5 % (docs/runtime.md, runs BY1 and BY2)
.option bypass=1
.control
save v(outp) v(outn) i(vpvdd) v(pvdd_src)
tran 1n 6.5u 0 1n
let ipvdd = -i(vpvdd)
meas tran outp_max_v max v(outp)
meas tran outn_max_v max v(outn)
echo "outp_max_v = $&outp_max_v"
echo "outn_max_v = $&outn_max_v"
set wr_singlescale
set wr_vecnames
wrdata seq_pvdd.dat v(outp) v(outn) ipvdd v(pvdd_src)
.endc
.end
