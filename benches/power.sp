* power: gain at 20 kHz and efficiency at 0.5 W into the 8 ohm of the whole circuit (transistors, the logic by
* d_cosim). A 20 kHz differential sine of 0.85 V peak (0.425 V per side around 0.9 V, through 100 ohm per side)
* makes 0.5 W at gain 4: 3.4 V peak across |8 + Ron + 0.1 + j5.53| ohm (0.93 V peak made 0.596 W in the first run
* at tt, the bridge's Ron being under the plan's estimate; review R3 has the modulation depth). Both supplies are
* counted: PVDD through its 50 mohm and AVDD. One 50 us window after 25 us of settling (whole periods of tone,
* chop and carrier), by tools/measure.py: gain_db, pout_w, pin_w, eff_pct and the modulation depth. Also the device
* stress at 0.5 W (review R13, D1; the idle bench prints the same with the inputs shorted).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
* supplies from power-up, pin drivers and speaker (RST_N released at 7.74 us; settling counted from t = 0)
.include inc/board.sp
* peak per side: 0.425 V makes 0.5 W (swept by signoff/long/effcurve.toml)
.param vinpk=0.425
Vsp sp incm sin(0 {vinpk} 20e3)
Vsn sn incm sin(0 {-vinpk} 20e3)
Rsp sp inp 100
Rsn sn inn 100
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
* Step control as in psrr.sp: step limit 1 ns and trtol 1 (a 5 ns limit let the simulator step across a whole
* PWM edge, so some bridge edges landed ~1.1 ns early).
.option trtol=1
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
* bypass: a device is not evaluated again while its terminals stand still; 0.42-0.93x the CPU at tt,
* figures within 0.5 % (docs/runtime.md, runs BY1 and BY2)
.option bypass=1
* a1_core's inner nodes are named as in its extracted netlist, which signoff simulates (the drawn a1_core: an
* inner net x1/n reads xdut.xa1.x1_n); `signoff sim --schematic` would need the dotted names.
.control
save v(outp) v(outn) v(sp) v(sn) v(pvdd_src) v(avdd) i(vload) i(vpvdd) i(vavdd) v(xdut.choplv)
* nodes of the device-stress figures
save v(pvdd) v(pgnd) v(xdut.fbp) v(xdut.fbn) v(xdut.xfbc.outps) v(xdut.xfbc.outns) v(xdut.xfbc.ga) v(xdut.xfbc.gab)
+ v(xdut.xfbc.gb) v(xdut.xfbc.gbb) v(xdut.xhb.xlp.gp) v(xdut.xhb.xlp.gn) v(xdut.xhb.xln.gp) v(xdut.xhb.xln.gn)
+ v(inp) v(inn) v(xdut.xa1.xp) v(xdut.xa1.xn) v(xdut.xa1.rp) v(xdut.xa1.rn) v(xdut.xa1.sp) v(xdut.xa1.sn)
+ v(xdut.xa1.pha) v(xdut.xa1.phb)
save v(xdut.xa1.xchin_xs1_g) v(xdut.xa1.xchin_xs1_t) v(xdut.xa1.xchin_xs1_b) v(xdut.xa1.xchin_xs1_q) v(xdut.xa1.xchin_xs1_n1) v(xdut.xa1.xchin_xs1_phib)
save v(xdut.xa1.xchin_xs2_g) v(xdut.xa1.xchin_xs2_t) v(xdut.xa1.xchin_xs2_b) v(xdut.xa1.xchin_xs2_q) v(xdut.xa1.xchin_xs2_n1) v(xdut.xa1.xchin_xs2_phib)
save v(xdut.xa1.xchin_xs3_g) v(xdut.xa1.xchin_xs3_t) v(xdut.xa1.xchin_xs3_b) v(xdut.xa1.xchin_xs3_q) v(xdut.xa1.xchin_xs3_n1) v(xdut.xa1.xchin_xs3_phib)
save v(xdut.xa1.xchin_xs4_g) v(xdut.xa1.xchin_xs4_t) v(xdut.xa1.xchin_xs4_b) v(xdut.xa1.xchin_xs4_q) v(xdut.xa1.xchin_xs4_n1) v(xdut.xa1.xchin_xs4_phib)
save v(xdut.xa1.xchvir_xs1_g) v(xdut.xa1.xchvir_xs1_t) v(xdut.xa1.xchvir_xs1_b) v(xdut.xa1.xchvir_xs1_q) v(xdut.xa1.xchvir_xs1_n1) v(xdut.xa1.xchvir_xs1_phib)
save v(xdut.xa1.xchvir_xs2_g) v(xdut.xa1.xchvir_xs2_t) v(xdut.xa1.xchvir_xs2_b) v(xdut.xa1.xchvir_xs2_q) v(xdut.xa1.xchvir_xs2_n1) v(xdut.xa1.xchvir_xs2_phib)
save v(xdut.xa1.xchvir_xs3_g) v(xdut.xa1.xchvir_xs3_t) v(xdut.xa1.xchvir_xs3_b) v(xdut.xa1.xchvir_xs3_q) v(xdut.xa1.xchvir_xs3_n1) v(xdut.xa1.xchvir_xs3_phib)
save v(xdut.xa1.xchvir_xs4_g) v(xdut.xa1.xchvir_xs4_t) v(xdut.xa1.xchvir_xs4_b) v(xdut.xa1.xchvir_xs4_q) v(xdut.xa1.xchvir_xs4_n1) v(xdut.xa1.xchvir_xs4_phib)
tran 1n 75u 0 1n
let ipvdd = -i(vpvdd)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata power.dat v(outp) v(outn) v(sp) v(sn) v(pvdd_src) v(avdd) i(vload) ipvdd iavdd v(xdut.choplv)
* Device stress (review R13, D1): the largest voltages across the devices of fb_chopper and hbridge and of
* every bootstrapped switch (a1_bsw in CH_in and CH_vir), over the whole run. Kit ratings: SkyWater SKY130 PDK
* documentation, "Device Details", sections "5.0V/10.5V NMOS FET" and "5.0V/10.5V PMOS FET" (operating voltages
* where the SPICE models are valid: V_GS 0 to 5.5 V, V_DS 0 to 11.0 V, the source being the lower channel
* terminal of an nfet, the higher of a pfet) and "1.8V NMOS FET" / "1.8V PMOS FET" (V_GS, V_DS 0 to 1.95 V).
* g5v0d10v5 figures, over CH_fb's 8 switches and the bridge's 4 power devices (every other g5 device sits
* between two of the rails PVDD, VGH, VGL, PGND, so it is bounded by g5_rail_v = max(PVDD - PGND)):
*   g5_vgs_v: forward gate drive to the nearer channel terminal, Vg - min(Vd, Vs) (nfet), max(Vd, Vs) - Vg
*             (pfet): the kit's V_GS, 5.5 V, plus the specified 0.1 V of PVDD ripple (architecture, device
*             stress); chfb_vgs_v and bridge_vgs_v split it between CH_fb and the bridge;
*   g5_vgoff_v: reverse gate voltage to the farther terminal, max(Vd, Vs) - Vg (nfet), Vg - min(Vd, Vs) (pfet):
*             an off device's gate to drain, which the family's drain rating covers (V_DS, 10.5 V by its name);
*   g5_vds_v: |Vd - Vs|.
* 1.8 V figure lv_v: the largest |Vgs|, |Vgd|, |Vds| over the ten devices of each of the eight bootstrapped
* switches (the switch's gate to its grounded body excepted, as designed: a1_bsw.spice); the AVDD gates of
* fb_chopper and hbridge sit between AVDD and AGND (lv_rail_v).
set sd = ( xdut.fbp xdut.fbp xdut.fbn xdut.fbn xdut.fbp xdut.fbp xdut.fbn xdut.fbn outp outp outn outn )
set sg = ( xdut.xfbc.ga xdut.xfbc.gab xdut.xfbc.ga xdut.xfbc.gab xdut.xfbc.gb xdut.xfbc.gbb xdut.xfbc.gb xdut.xfbc.gbb xdut.xhb.xlp.gn xdut.xhb.xlp.gp xdut.xhb.xln.gn xdut.xhb.xln.gp )
set ss = ( xdut.xfbc.outps xdut.xfbc.outps xdut.xfbc.outns xdut.xfbc.outns xdut.xfbc.outns xdut.xfbc.outns xdut.xfbc.outps xdut.xfbc.outps pgnd pvdd pgnd pvdd )
set sp = ( 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 )
let g5_vgs_v = 0
let g5_vgoff_v = 0
let g5_vds_v = 0
let chfb_vgs_v = 0
let bridge_vgs_v = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12
  let lo = (v($sd[$i]) + v($ss[$i]) - abs(v($sd[$i]) - v($ss[$i]))) / 2
  let hi = (v($sd[$i]) + v($ss[$i]) + abs(v($sd[$i]) - v($ss[$i]))) / 2
  if $sp[$i] > 0
    let von = vecmax(v($sg[$i]) - lo)
    let voff = vecmax(hi - v($sg[$i]))
  else
    let von = vecmax(hi - v($sg[$i]))
    let voff = vecmax(v($sg[$i]) - lo)
  end
  let g5_vgs_v = max(g5_vgs_v, von)
  if $i < 9
    let chfb_vgs_v = max(chfb_vgs_v, von)
  else
    let bridge_vgs_v = max(bridge_vgs_v, von)
  end
  let g5_vgoff_v = max(g5_vgoff_v, voff)
  let g5_vds_v = max(g5_vds_v, vecmax(hi - lo))
end
let g5_rail_v = vecmax(v(pvdd) - v(pgnd))
set bw = ( xchin_xs1 xchin_xs2 xchin_xs3 xchin_xs4 xchvir_xs1 xchvir_xs2 xchvir_xs3 xchvir_xs4 )
set bi = ( inp inn inp inn xdut.xa1.xp xdut.xa1.xn xdut.xa1.xp xdut.xa1.xn )
set bo = ( xdut.xa1.rp xdut.xa1.rn xdut.xa1.rn xdut.xa1.rp xdut.xa1.sp xdut.xa1.sn xdut.xa1.sn xdut.xa1.sp )
set bp = ( xdut.xa1.pha xdut.xa1.pha xdut.xa1.phb xdut.xa1.phb xdut.xa1.pha xdut.xa1.pha xdut.xa1.phb xdut.xa1.phb )
let lv_v = 0
foreach i 1 2 3 4 5 6 7 8
  let g = v(xdut.xa1.$bw[$i]_g)
  let t = v(xdut.xa1.$bw[$i]_t)
  let b = v(xdut.xa1.$bw[$i]_b)
  let q = v(xdut.xa1.$bw[$i]_q)
  let n1 = v(xdut.xa1.$bw[$i]_n1)
  let phib = v(xdut.xa1.$bw[$i]_phib)
  let vi = v($bi[$i])
  let vo = v($bo[$i])
  let ph = v($bp[$i])
  let a = v(avdd)
* MSW, MC, MT, MG1, MG2, MB1, MB2, MK, MQ, MQP: every pair of terminals not on AGND
  let m1 = max(max(vecmax(abs(g - vo)), vecmax(abs(g - vi))), max(vecmax(abs(vo - vi)), vecmax(abs(t - g))))
  let m2 = max(max(vecmax(abs(g - a)), vecmax(abs(t - a))), max(vecmax(abs(g - q)), vecmax(abs(q - t))))
  let m3 = max(max(vecmax(abs(a - n1)), vecmax(abs(g - n1))), max(vecmax(abs(n1 - phib)), vecmax(abs(b - phib))))
  let m4 = max(max(vecmax(abs(b - g)), vecmax(abs(b - vi))), max(vecmax(abs(q - ph)), vecmax(abs(ph - b))))
  let m5 = max(max(vecmax(abs(q - b)), vecmax(abs(ph - a))), vecmax(abs(q - a)))
  let lv_v = max(lv_v, max(max(max(m1, m2), max(m3, m4)), m5))
end
let lv_rail_v = vecmax(v(avdd))
echo "g5_vgs_v = $&g5_vgs_v"
echo "chfb_vgs_v = $&chfb_vgs_v"
echo "bridge_vgs_v = $&bridge_vgs_v"
echo "g5_vgoff_v = $&g5_vgoff_v"
echo "g5_vds_v = $&g5_vds_v"
echo "g5_rail_v = $&g5_rail_v"
echo "lv_v = $&lv_v"
echo "lv_rail_v = $&lv_rail_v"
.endc
.end
