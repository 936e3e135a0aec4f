* hb_tran: the H-bridge alone at tt with an ideal 2.1 MHz PWM, 50 % and 87 % duty, into 8 ohm + 44 uH.
* Prints per duty: PWM-to-output delay per leg and edge, dead time (opposite power gates' mid-swings) per leg
* and edge, body-diode conduction per leg and edge (output beyond a rail by 0.3 V), Ron,p and Ron,n from the
* operating point (DC, PWM high), efficiency of the bridge alone (87 %), PVDD and AVDD current at 50 % (idle).
* Also per duty the power devices' stress as power.sp defines it (bridge_vgs_v: gate to the nearer channel terminal,
* forward; bridge_vgoff_v: gate to the farther terminal, reverse; bridge_vds_v), the power gates' held levels
* (gp_low_v: lowest GP, gn_high_v: highest GN, both of OUTP's leg) and the means of the gate rails VGL, VGH; and
* last, with EN = 0 (operating point; the coil's pre-charge source still drives its current through the two low
* sides), the PVDD current and OUTP's low-side gate, which then rests at PVDD (the rails' divider is off).
* At 87 % the coil's ~0.41 A flows back through OUTN's pfet and OUTP's nfet in the short phase: the
* reverse-current case of the stress rows.
* The coil is pre-charged: a series source vb holds the period-start current in the operating point and
* steps to 0 V within 1 ns (80 uA of change), so the mean current is right from the first period (L/R is 5 us otherwise).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hv_inv.spice
.include ../../cells/hv_nand2.spice
.include ../../cells/hv_nor2.spice
.include ../../cells/hv_ls.spice
.include ../../cells/hv_uvlo.spice
.include ../../cells/hv_lvinv.spice
.include ../../cells/hv_lvnand2.spice
.include ../../cells/hbridge.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param per={1/2.1e6} duty=0.5
* coil current at a period start (minimum of the ripple) and the series source that holds it at t = 0
.param i0={(2*duty-1)*pvdd/8.91 - 0.5*(pvdd*(1-abs(2*duty-1)))*duty*per/44e-6}
.param vb0={pvdd - 8.91*i0}
VAVDD AVDD 0 {vdd}
VPVDD pvdds 0 {pvdd}
RPV pvdds PVDD 0.05
RPG PGND 0 0.05
.param ven={vdd}
VEN EN 0 {ven}
* PWM high from the period start to duty*per; PWMB its complement; 100 ps edges
VPWM PWM 0 pulse({vdd} 0 {duty*per} 100p 100p {(1-duty)*per-100p} {per})
VPWMB PWMB 0 pulse(0 {vdd} {duty*per} 100p 100p {(1-duty)*per-100p} {per})
XHB PWM PWMB EN OUTP OUTN AVDD 0 PVDD PGND hbridge
* load: 8 ohm + 44 uH, vb pre-charges the coil (0 V after 1 ns) and reads its current
RL OUTP l1 8
LL l1 l2 44u
VB l2 OUTN pwl(0 {vb0} 1n 0)
* diode-conduction flags, one per leg: 1 while the output is beyond a rail by more than 0.3 V
BDP dp 0 v = (v(OUTP) < -0.3 || v(OUTP) > v(PVDD) + 0.3) ? 1 : 0
BDN dn 0 v = (v(OUTN) < -0.3 || v(OUTN) > v(PVDD) + 0.3) ? 1 : 0
.save v(PWM) v(PWMB) v(OUTP) v(OUTN) v(PVDD) v(PGND) v(pvdds) v(AVDD) v(dp) v(dn) i(VPVDD) i(VAVDD) i(VB)
+ v(xhb.xlp.GP) v(xhb.xlp.GN) v(xhb.xln.GP) v(xhb.xln.GN) v(xhb.vgl) v(xhb.vgh)
.control
set num_threads=1
option method=gear
foreach d 0.5 0.87
  alterparam duty=$d
  reset
  op
  let iop = i(vb)
  let ronp = (v(PVDD) - v(OUTP)) / iop
  let ronn = (v(OUTN) - v(PGND)) / iop
  if $d = 0.87
    echo "ron_p_ohm = $&ronp"
    echo "ron_n_ohm = $&ronn"
    let ronsum = ronp + ronn
    echo "ron_sum_ohm = $&ronsum"
  end
  tran 50p 2.4u 0 0.5n
  * periods 3 and 4 (t0 = 2 per .. 4 per), edges of period 3
  let t0 = 2/2.1e6
  let t1 = 4/2.1e6
  let tr = 2/2.1e6
  let tf = (2 + $d)/2.1e6
  meas tran dr_p trig v(PWM) val=0.9 rise=1 td=$&t0 targ v(OUTP) val=2.5 rise=1 td=$&t0
  meas tran df_p trig v(PWM) val=0.9 fall=1 td=$&t0 targ v(OUTP) val=2.5 fall=1 td=$&t0
  meas tran dr_n trig v(PWMB) val=0.9 rise=1 td=$&t0 targ v(OUTN) val=2.5 rise=1 td=$&t0
  meas tran df_n trig v(PWMB) val=0.9 fall=1 td=$&t0 targ v(OUTN) val=2.5 fall=1 td=$&t0
  * dead time: outgoing gate mid-swing to incoming gate mid-swing
  meas tran dt_r_p trig v(xhb.xlp.GN) val=2.5 fall=1 td=$&t0 targ v(xhb.xlp.GP) val=2.5 fall=1 td=$&t0
  meas tran dt_f_p trig v(xhb.xlp.GP) val=2.5 rise=1 td=$&t0 targ v(xhb.xlp.GN) val=2.5 rise=1 td=$&t0
  meas tran dt_r_n trig v(xhb.xln.GN) val=2.5 fall=1 td=$&t0 targ v(xhb.xln.GP) val=2.5 fall=1 td=$&t0
  meas tran dt_f_n trig v(xhb.xln.GP) val=2.5 rise=1 td=$&t0 targ v(xhb.xln.GN) val=2.5 rise=1 td=$&t0
  * diode conduction per edge: integral of the flag over a 60 ns window after each PWM edge
  let wr = tr + 60n
  let wf = tf + 60n
  meas tran dio_r_p integ v(dp) from=$&tr to=$&wr
  meas tran dio_f_p integ v(dp) from=$&tf to=$&wf
  meas tran dio_r_n integ v(dn) from=$&tf to=$&wf
  meas tran dio_f_n integ v(dn) from=$&tr to=$&wr
  meas tran ipv avg i(VPVDD) from=$&t0 to=$&t1
  meas tran iav avg i(VAVDD) from=$&t0 to=$&t1
  let ppvi = -i(VPVDD) * v(pvdds)
  let pavi = -i(VAVDD) * v(AVDD)
  meas tran ppv avg ppvi from=$&t0 to=$&t1
  meas tran pav avg pavi from=$&t0 to=$&t1
  let pl = 8 * i(VB) * i(VB)
  meas tran pload avg pl from=$&t0 to=$&t1
  meas tran iload avg i(VB) from=$&t0 to=$&t1
  let tag = floor(100 * $d)
  let dmax = 1e9 * max(max(dr_p, df_p), max(dr_n, df_n))
  let dmin = 1e9 * min(min(dr_p, df_p), min(dr_n, df_n))
  let dtmax = 1e9 * max(max(dt_r_p, dt_f_p), max(dt_r_n, dt_f_n))
  let dtmin = 1e9 * min(min(dt_r_p, dt_f_p), min(dt_r_n, dt_f_n))
  let diomax = 1e9 * max(max(dio_r_p, dio_f_p), max(dio_r_n, dio_f_n))
  let legmis = 1e9 * max(abs(dr_p - dr_n), abs(df_p - df_n))
  let eff = 100 * pload / (ppv + pav)
  echo "duty_pct = $&tag"
  let v1 = 1e9*dr_p
  let v2 = 1e9*df_p
  let v3 = 1e9*dr_n
  let v4 = 1e9*df_n
  echo "delay_rise_p_ns = $&v1"
  echo "delay_fall_p_ns = $&v2"
  echo "delay_rise_n_ns = $&v3"
  echo "delay_fall_n_ns = $&v4"
  let v1 = 1e9*dt_r_p
  let v2 = 1e9*dt_f_p
  let v3 = 1e9*dt_r_n
  let v4 = 1e9*dt_f_n
  echo "dead_rise_p_ns = $&v1"
  echo "dead_fall_p_ns = $&v2"
  echo "dead_rise_n_ns = $&v3"
  echo "dead_fall_n_ns = $&v4"
  let v1 = 1e9*dio_r_p
  let v2 = 1e9*dio_f_p
  let v3 = 1e9*dio_r_n
  let v4 = 1e9*dio_f_n
  echo "diode_rise_p_ns = $&v1"
  echo "diode_fall_p_ns = $&v2"
  echo "diode_rise_n_ns = $&v3"
  echo "diode_fall_n_ns = $&v4"
  echo "delay_max_ns = $&dmax"
  echo "leg_mismatch_ns = $&legmis"
  echo "dead_min_ns = $&dtmin"
  echo "dead_max_ns = $&dtmax"
  echo "diode_max_ns = $&diomax"
  let ipvm = -1000 * ipv
  let iavm = -1000 * iav
  let ilm = 1000 * iload
  let plm = 1000 * pload
  echo "i_pvdd_ma = $&ipvm"
  echo "i_avdd_ma = $&iavm"
  echo "i_load_ma = $&ilm"
  let ppm = 1000 * ppv
  let pam = 1000 * pav
  echo "p_pvdd_mw = $&ppm"
  echo "p_avdd_mw = $&pam"
  echo "p_load_mw = $&plm"
  if $d = 0.87
    echo "eff_pct = $&eff"
  end
  * stress of the four power devices over periods 3 and 4 (power.sp's definitions)
  let vgs = 0
  let vgoff = 0
  let vds = 0
  let w = (time ge t0) * (time le t1)
  set so = ( OUTP OUTN )
  set sgn = ( xhb.xlp.GN xhb.xln.GN )
  set sgp = ( xhb.xlp.GP xhb.xln.GP )
  foreach i 1 2
    let o = v($so[$i])
    let gn = v($sgn[$i])
    let gp = v($sgp[$i])
    let lo = (o + v(PGND) - abs(o - v(PGND))) / 2
    let hi = (o + v(PVDD) + abs(o - v(PVDD))) / 2
    let lon = (o + v(PVDD) - abs(o - v(PVDD))) / 2
    let hin = (o + v(PGND) + abs(o - v(PGND))) / 2
    let vgs = max(vgs, max(vecmax(w * (gn - lo)), vecmax(w * (hi - gp))))
    let vgoff = max(vgoff, max(vecmax(w * (hin - gn)), vecmax(w * (gp - lon))))
    let vds = max(vds, max(vecmax(w * (hin - lo)), vecmax(w * (hi - lon))))
  end
  echo "bridge_vgs_v = $&vgs"
  echo "bridge_vgoff_v = $&vgoff"
  echo "bridge_vds_v = $&vds"
  meas tran gpl min v(xhb.xlp.GP) from=$&t0 to=$&t1
  meas tran gnh max v(xhb.xlp.GN) from=$&t0 to=$&t1
  meas tran vglm avg v(xhb.vgl) from=$&t0 to=$&t1
  meas tran vghm avg v(xhb.vgh) from=$&t0 to=$&t1
  echo "gp_low_v = $&gpl"
  echo "gn_high_v = $&gnh"
  echo "vgl_v = $&vglm"
  echo "vgh_v = $&vghm"
end
* EN = 0: both legs held low, the gate rails' divider off
alterparam ven=0
reset
op
let ipoff = -1e6 * i(VPVDD)
let gnoff = v(xhb.xlp.GN)
echo "i_pvdd_en0_ua = $&ipoff"
echo "gn_en0_v = $&gnoff"
.endc
.end
