* ---------------------------------------------------------------------------------------------------------------
* c1.sp: C1 per side at the corner, from an .ac current
* ---------------------------------------------------------------------------------------------------------------
* a1_core's XC1P as drawn (16 MIM units of 24.9 x 24.9 um; tools/model_params.py checks the sizes against
* cells/a1_core.spice), 1 V at 100 kHz across it: C = Im(I) / (2 pi f).
* run from here with ../blk/.spiceinit (ngbehavior=hsa): SPICE_USERINIT_DIR=../blk ngspice -b c1.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 pvdd=5.0
VA a 0 dc 0.9 ac 1
VB b 0 0
XC1P a b sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=16
.control
set num_threads=1
ac lin 1 100k 100k
let c1 = imag(i(vb)) / (2*pi*100e3)
print c1
.endc
.end
