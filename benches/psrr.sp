* psrr: PSRR at 20 kHz of the whole circuit (transistors, the logic by d_cosim). Inputs shorted through their
* 100 ohm sources to 0.9 V, 200 mVpp at 20 kHz on PVDD, PVDD and PGND each through 50 mohm (routing resistance of
* the chopper paper, section III-B). The 20 kHz part of the differential bridge output over one 50 us window after
* 25 us of settling (1 tone, 5 chop and 105 carrier periods: whole periods, review R11), by tools/measure.py.
* Also: the carrier's differential mean over the carrier period ending at 25 us (R10) and the least time between
* a chop and an output edge (R4).
.include ../cells/jurlo.spice
.include ../cells/a1_core.spice
.include ../cells/chop_clock.spice
* supplies from power-up, pin drivers and speaker (RST_N released at 7.74 us; settling counted from t = 0)
.include inc/board.sp
.param prip=0.1
Rsp incm inp 100
Rsn incm inn 100
Xdut inp inn clk rst_n div20 outp outn avdd 0 pvdd pgnd jurlo
* Step control: step limit 1 ns and trtol 1. With a 5 ns limit (default trtol 7) the simulator at times took one
* ~1.9 ns step across a whole PWM edge (comparator, bridge logic and gate chains), so that bridge edge landed
* ~1.1 ns early; 14 of 105 such edges, all at PVDD < 4.93 V, read as 63.96 dB at tt. 1 ns alone still let one
* deck shift every edge; 1 ns with trtol 1 placed every edge (3.2 ns PWM to output) at the same run time.
.option trtol=1
* reltol 3e-4 (default 1e-3) lifts the record's floor (review D9, E4): at tt, sample 1, its bins read 98.0 dB
* under the ripple against 81.1 at 1e-3, for 1.4x the timepoints (docs/runtime.md, make runtime)
.option reltol=3e-4
* KLU: the same figures to 5 digits in ~18 % less CPU on the whole circuit (idle bench at tt, tool notes); CI time
.option klu
* no bypass here, unlike the other whole-circuit benches: it lowered this record's floor by up to 10.4 dB
* (docs/runtime.md, BY1 and BY2)
.control
save v(outp) v(outn) v(pvdd_src) v(xdut.choplv) v(xdut.trip) v(xdut.trin)
* the latches' states from power-up, read 20 ns before RST_N's release (docs/design.md lists them)
save v(rst_n) v(xdut.vcm) v(xdut.en) v(xdut.chop) v(xdut.xhb.run) v(xdut.xfbc.run) v(xdut.pwm)
+ v(xdut.pwmb) v(xdut.choplvb) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xfbc.ga) v(xdut.xfbc.gb)
+ v(xdut.xa1.pha) v(xdut.xa1.phb)
tran 1n 75u 0 1n
let vh = vecmax(v(rst_n))/2
meas tran t_rst when v(rst_n)=$&vh rise=1
let t_pu = t_rst - 20e-9
set pu_nodes = ( xdut.vcm xdut.en xdut.chop xdut.xhb.run xdut.xfbc.run outp outn xdut.pwm xdut.pwmb xdut.choplv xdut.choplvb xdut.xfbc.ga xdut.xfbc.gb xdut.xa1.pha xdut.xa1.phb )
set pu_names = ( vcm en chop hb_run fbc_run outp outn pwm pwmb choplv choplvb chfb_ga chfb_gb a1_pha a1_phb )
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran pu_$pu_names[$i]_v find v($pu_nodes[$i]) at=$&t_pu
end
let o1d = v(xdut.o1p)-v(xdut.o1n)
let o2d = v(xdut.o2p)-v(xdut.o2n)
let cmpd = o2d - v(xdut.trip) + v(xdut.trin)
meas tran pu_o1d_v find o1d at=$&t_pu
meas tran pu_o2d_v find o2d at=$&t_pu
meas tran pu_cmpd_v find cmpd at=$&t_pu
let trid = v(xdut.trip)-v(xdut.trin)
meas tran pu_trid_v find trid at=$&t_pu
meas tran tri_dmean avg trid from=24.52381u to=25u
let tri_dmean_mv = abs(tri_dmean)*1000
echo "tri_dmean_mv = $&tri_dmean_mv"
* one device's drawn value, as the model's mismatch deck reads it at the same seed (second review, case 4)
let probe_rsp1_ohm = @r.xdut.xfbc.xrsp1.rbody[resistance]
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(outp) v(outn) v(pvdd_src) v(xdut.choplv)
* after wrdata, which numdgt would widen; echo gives six digits (0.01 ohm), print twelve
set numdgt=12
print probe_rsp1_ohm
.endc
.end
