* Inverter delay against size and load; sizing/tables.py fills in the @...@ fields (devices, L, W, supply, load).
* A stage of the same size drives the inverter under test, so its input edge is a real one.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vs vs 0 @SUP@
Vin in 0 pulse(0 @SUP@ 1n 0.2n 0.2n 60n 120n)
XPd a in vs vs @PDEV@ L=@LEN@ W=@WP@ nf=1 ad={0.29*@WP@} as={0.29*@WP@} pd={2*(@WP@+0.29)} ps={2*(@WP@+0.29)}
XNd a in 0 0 @NDEV@ L=@LEN@ W=@WN@ nf=1 ad={0.29*@WN@} as={0.29*@WN@} pd={2*(@WN@+0.29)} ps={2*(@WN@+0.29)}
XPu y a vs vs @PDEV@ L=@LEN@ W=@WP@ nf=1 ad={0.29*@WP@} as={0.29*@WP@} pd={2*(@WP@+0.29)} ps={2*(@WP@+0.29)}
XNu y a 0 0 @NDEV@ L=@LEN@ W=@WN@ nf=1 ad={0.29*@WN@} as={0.29*@WN@} pd={2*(@WN@+0.29)} ps={2*(@WN@+0.29)}
Cl y 0 @CLOAD@
.control
set num_threads=1
tran 5p 122n
meas tran tphl trig v(a) val=@SUPH@ rise=1 targ v(y) val=@SUPH@ fall=1
meas tran tplh trig v(a) val=@SUPH@ fall=1 targ v(y) val=@SUPH@ rise=1
echo "$&tphl $&tplh" > @OUT@
.endc
.end
