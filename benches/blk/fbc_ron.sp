* fbc_ron: review R1 for CH_fb. On-resistance of each of fb_chopper's four transmission gates swept over the
* signal range 0 to PVDD (both sides of a gate at the swept level, 1 mV across it), in each chop state. The
* path measured includes fb_chopper's 1 kohm sense-line resistors in front of the gates.
* Prints per gate the mean over the sweep and the value at 0 V and at PVDD, and the averaged mismatch between
* the FBP and FBN sides for each chop state (mean over the sweep, and the mean of the two output states).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/hv_inv.spice
.include ../../cells/hv_nand2.spice
.include ../../cells/hv_nor2.spice
.include ../../cells/hv_ls.spice
.include ../../cells/hv_uvlo.spice
.include ../../cells/hv_lvinv.spice
.include ../../cells/hv_lvnand2.spice
.include ../../cells/fb_chopper.spice
.temp 27
.param vdd=1.8 pvdd=5.0
VAVDD AVDD 0 {vdd}
VPVDD PVDD 0 {pvdd}
VEN EN 0 {vdd}
VCHOP CHOP 0 0
XFB CHOP EN OUTP OUTN FBP FBN CHOPLV CHOPLVB AVDD 0 PVDD 0 fb_chopper
VS s 0 0
EOP OUTP 0 s 0 1
EON OUTN 0 s 0 1
* FBP, FBN = s + 1 mV; VFP, VFN read the gate currents
EFP FBP dp s 0 1
VFP dp 0 1m
EFN FBN dn s 0 1
VFN dn 0 1m
.control
set num_threads=1
foreach c 0 1.8
  alter VCHOP dc = $c
  dc VS 0 5 0.05
  let rp = 1m / (-i(VFP))
  let rn = 1m / (-i(VFN))
  let n = length(rp)
  let rpm = mean(rp)
  let rnm = mean(rn)
  let rp0 = rp[0]
  let rn0 = rn[0]
  let rp5 = rp[n-1]
  let rn5 = rn[n-1]
  let rpx = vecmax(rp)
  let rnx = vecmax(rn)
  let mis = abs(rpm - rnm)
  let mis2 = abs((rp0 + rp5)/2 - (rn0 + rn5)/2)
  if $c = 0
    echo "ron_fbp_outn_mean_ohm = $&rpm"
    echo "ron_fbp_outn_0v_ohm = $&rp0"
    echo "ron_fbp_outn_pvdd_ohm = $&rp5"
    echo "ron_fbp_outn_max_ohm = $&rpx"
    echo "ron_fbn_outp_mean_ohm = $&rnm"
    echo "ron_fbn_outp_0v_ohm = $&rn0"
    echo "ron_fbn_outp_pvdd_ohm = $&rn5"
    echo "ron_fbn_outp_max_ohm = $&rnx"
    echo "ron_mismatch_chop0_ohm = $&mis"
    echo "ron_mismatch_chop0_states_ohm = $&mis2"
  else
    echo "ron_fbp_outp_mean_ohm = $&rpm"
    echo "ron_fbp_outp_0v_ohm = $&rp0"
    echo "ron_fbp_outp_pvdd_ohm = $&rp5"
    echo "ron_fbp_outp_max_ohm = $&rpx"
    echo "ron_fbn_outn_mean_ohm = $&rnm"
    echo "ron_fbn_outn_0v_ohm = $&rn0"
    echo "ron_fbn_outn_pvdd_ohm = $&rn5"
    echo "ron_fbn_outn_max_ohm = $&rnx"
    echo "ron_mismatch_chop1_ohm = $&mis"
    echo "ron_mismatch_chop1_states_ohm = $&mis2"
  end
end
.endc
.end
