* ---------------------------------------------------------------------------------------------------------------
* carrier_start.sp: the carrier's start after its release TREL
* ---------------------------------------------------------------------------------------------------------------
* The carrier's differential mean over its first periods after TREL.
*   Carriers on one 2.1 MHz CLK (board drive: 200 ohm, 0.5 ns edges, jurlo.spice's 120 fF), each on a bias cell
*   of its own (IB_TRI and VCM: its start kicks VCM as in the whole circuit, and no other carrier's does),
*   outputs into 200 kohm to VCM (the comparator's sums). TREL (0.1 ns edges, 45 fF) rises:
*     A  on CLK's rising edge (CLK at mid-swing, as chop_clock's d_cosim output), the designed start;
*     B  1 ns and C 3 ns after that edge: a slower TREL (flop, wire) against CLK's own drive;
*     D  on CLK's falling edge: both drives start at once (full slope from a peak, the unsynchronised case's worst);
*     E  a quarter period after the rising edge: a release off the edges.
*   Each prints the held value before release, the first top peak against a steady one, and the mean of
*   TRIP - TRIN over the carrier periods from the first top peak (k = 0..5: the period ending 1.5 + k CLK periods
*   after the release; EN is at 3, the first CHOP at 4), and over the periods ending at 6 and 10 us after.
*   Step limit 0.25 ns (carrier_tran.sp: +-0.4 mV of window jitter at 1 ns).
* run: cd benches/blk && ngspice -b carrier_start.sp   (tt, 27 C: no .temp, so that a signoff configuration with
*   this deck as its bench sets each corner's temperature; the figures are the same names at each corner)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/carrier.spice
.param vdd=1.8 pvdd=5.0
.param tclk={1/2.1e6} tedge=0.5n
* the release edge: the 5th rising CLK edge after 0.5 tclk (CLK at mid-swing there, tedge/2 into the ramp)
.param tr={5.5*tclk+0.5*tedge}
VAVDD AVDD 0 {vdd}
XBA ia1 ia2 iacmp iba vcma AVDD 0 bias
XBB ib1 ib2 ibcmp ibb vcmb AVDD 0 bias
XBC ic1 ic2 iccmp ibc vcmc AVDD 0 bias
XBD id1 id2 idcmp ibd vcmd AVDD 0 bias
XBE ie1 ie2 iecmp ibe vcme AVDD 0 bias
VCLK clk_s 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
RCLK clk_s clk 200
CCLK clk 0 120f
VRA ra 0 pwl(0 0 {tr} 0 {tr+100p} {vdd})
VRB rb 0 pwl(0 0 {tr+1n} 0 {tr+1n+100p} {vdd})
VRC rc 0 pwl(0 0 {tr+3n} 0 {tr+3n+100p} {vdd})
VRD rd 0 pwl(0 0 {tr+0.5*tclk} 0 {tr+0.5*tclk+100p} {vdd})
VRE re 0 pwl(0 0 {tr+0.25*tclk} 0 {tr+0.25*tclk+100p} {vdd})
CRA ra 0 45f
CRB rb 0 45f
CRC rc 0 45f
CRD rd 0 45f
CRE re 0 45f
XA clk ra tpa tna vcma iba AVDD 0 carrier
XB2 clk rb tpb tnb vcmb ibb AVDD 0 carrier
XC clk rc tpc tnc vcmc ibc AVDD 0 carrier
XD clk rd tpd tnd vcmd ibd AVDD 0 carrier
XE clk re tpe tne vcme ibe AVDD 0 carrier
RLPA tpa vcma 200k
RLNA tna vcma 200k
RLPB tpb vcmb 200k
RLNB tnb vcmb 200k
RLPC tpc vcmc 200k
RLNC tnc vcmc 200k
RLPD tpd vcmd 200k
RLND tnd vcmd 200k
RLPE tpe vcme 200k
RLNE tne vcme 200k
.control
set num_threads=1
save clk avdd tpa tna tpb tnb tpc tnc tpd tnd tpe tne vcma xa.vgp xa.vgn
tran 0.25n 13.5u 0 0.25n
let tc = 1/2.1e6
let tr0 = 5.5*tc + 0.25n
let vh = vecmax(v(avdd))/2
* CLK's rising edge of the release (its 6th), against TREL's mid-swing in A
meas tran trise when v(clk)=$&vh rise=6
let clk_vs_trel_ns = (trise - tr0)*1e9
echo "clk_vs_trel_ns = $&clk_vs_trel_ns"
let th = tr0 - 10n
let tp1 = tr0 + 0.5*tc
let tp1a = tp1 - 0.2*tc
let tp1b = tp1 + 0.2*tc
let tp20a = tp1a + 20*tc
let tp20b = tp1b + 20*tc
foreach k a b c d e
  let d = v(tp$k) - v(tn$k)
  meas tran held find d at=$&th
  let val = held*1000
  echo "held_mv_$k = $&val"
  * the first top peak (CLK's fall half a period after the release) against the top peak 20 periods later
  meas tran pk1 max d from=$&tp1a to=$&tp1b
  meas tran pk20 max d from=$&tp20a to=$&tp20b
  let val = (pk1 - pk20)*1000
  echo "first_pk_err_mv_$k = $&val"
  foreach j 0 1 2 3 4 5
    let w0 = tr0 + (0.5 + $j)*tc
    let w1 = w0 + tc
    meas tran mw avg d from=$&w0 to=$&w1
    let val = mw*1000
    echo "mean_mv_$k$j = $&val"
  end
  foreach u 6 10
    let w1 = tr0 + $u*1e-6 + 0.5*tc
    let w0 = w1 - tc
    meas tran mw avg d from=$&w0 to=$&w1
    let val = mw*1000
    echo "mean_mv_t$u$k = $&val"
  end
end
let d = v(tpa) - v(tna)
let w1 = tr0 + 10e-6 + 0.5*tc
let w0 = w1 - tc
meas tran ppa pp d from=$&w0 to=$&w1
let amp_pk_v = ppa/2
echo "amp_pk_v = $&amp_pk_v"
* the virtual grounds' common mode, from before the release to the first top peak
let vgcm = (v(xa.vgp) + v(xa.vgn))/2 - v(vcma)
meas tran vgcm0 find vgcm at=$&th
meas tran vgcm1 find vgcm at=$&tp1
let val = (vgcm1 - vgcm0)*1000
echo "vg_cm_step_mv = $&val"
.endc
.end
