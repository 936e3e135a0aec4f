* sweep of one device at one L, tt, 27 C; sizing/tables.py fills in the @...@ fields.
* Fields: device, Vds, Vgs stop and step (signed), L, W and the output file. gm, gds, id and cgg from the BSIM4 instance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vd d 0 @VDSV@
Vg g 0 0
XM1 d g 0 0 @DEVICE@ L=@LEN@ W=@WID@ nf=1 ad={0.29*@WID@} as={0.29*@WID@} pd={2*(@WID@+0.29)} ps={2*(@WID@+0.29)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xm1.m@DEVICE@[gm] @m.xm1.m@DEVICE@[gds] @m.xm1.m@DEVICE@[id] @m.xm1.m@DEVICE@[cgg]
dc Vg 0 @VSTOP@ @VSTEP@
let gm = abs(@m.xm1.m@DEVICE@[gm])
let gds = abs(@m.xm1.m@DEVICE@[gds])
let id = abs(@m.xm1.m@DEVICE@[id])
let cgg = abs(@m.xm1.m@DEVICE@[cgg])
wrdata @OUT@ gm gds id cgg
.endc
.end
