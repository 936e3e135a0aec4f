* ---------------------------------------------------------------------------------------------------------------
* board.sp: supplies from power-up, pin drivers and speaker for jurlo
* ---------------------------------------------------------------------------------------------------------------
* Defaults; a deck sets its own after the include (the last .param wins):
*   prip    PVDD ripple amplitude at 20 kHz (V)
*   vdiv    DIV20 level (V)
*   trel    RST_N release
.param tclk={1/2.1e6}
.param tedge=0.5n
.param clkduty=0.5
.param prip=0
.param vdiv=0
* power-up: both supplies and the input common mode from 0 V over tramp; CLK from its first edge at tclk0;
* RST_N released mid-phase at 16.25 CLK periods (7.74 us), once VCM is within 0.5 % of its final value: VCM
* settles slowest of the bias outputs (0.72 of 0.85 V at 3.4 us, 0.845 at 7 us at ss_cold; docs/design.md)
.param tramp=2u
.param tclk0={6*tclk}
.param trel={16.25*tclk}

* supplies: PVDD and PGND each through 50 mohm (chopper paper, section III-B)
Vavdd avdd 0 pwl(0 0 {tramp} {vdd})
Vpvdd pvdd_dc 0 pwl(0 0 {tramp} {pvdd})
Vprip pvdd_src pvdd_dc sin(0 {prip} 20e3)
Rpv pvdd_src pvdd 0.05
Rpg pgnd 0 0.05

* input common mode (an AVDD-domain driver's 0.9 V)
Vcm incm 0 pwl(0 0 {tramp} 0.9)

* CLK, RST_N, DIV20: 200 ohm drivers, 0.5 ns edges (review D11); clkduty is CLK's duty at mid-swing
Vclk clk_s 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {clkduty*tclk-tedge} {tclk})
Rclk clk_s clk 200
Vrst rst_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
Rrst rst_s rst_n 200
Vdiv div_s 0 pwl(0 0 {tramp} {vdiv})
Rdiv div_s div20 200

* speaker: 8 ohm + 44 uH, bridge-tied
Vload outp nl 0
Rload nl nl2 8
Lload nl2 outn 44u
