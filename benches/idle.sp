* idle: power from both supplies with the inputs shorted through their 100 ohm sources, from a transient of the
* whole circuit (review R14: 35 us), averaged over two whole chop periods (20 us) after 15 us.
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
.param tclk={1/2.1e6}
Vavdd avdd 0 {vdd}
Vpvdd pvdd_src 0 {pvdd}
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05
Vcm incm 0 0.9
Rsp incm inp 100
Rsn incm inn 100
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
save v(outp) v(outn) i(vpvdd) i(vavdd) v(pvdd_src) v(avdd)
tran 1n 35u 0 1n
let ppv = -i(vpvdd)*v(pvdd_src)
let pav = -i(vavdd)*v(avdd)
meas tran p_pvdd avg ppv from=15u to=35u
meas tran p_avdd avg pav from=15u to=35u
let idle_mw = (p_pvdd + p_avdd)*1000
let idle_pvdd_mw = p_pvdd*1000
let idle_avdd_mw = p_avdd*1000
echo "idle_mw = $&idle_mw"
echo "idle_pvdd_mw = $&idle_pvdd_mw"
echo "idle_avdd_mw = $&idle_avdd_mw"
.endc
.end
