* ---------------------------------------------------------------------------------------------------------------
* mismatch.sp: the drawn mismatch of the whole circuit, as benches/psrr.sp draws it
* ---------------------------------------------------------------------------------------------------------------
* The kit draws mismatch per device in the order of instantiation, so the values the model gets come from the
* complete jurlo in psrr.sp's order: tools/model_params.py takes psrr.sp's netlist part (up to its .control)
* unchanged and puts this .control after it; it also writes the device prints at the marker below, since
* a1_core's extracted device names are found in $SIGNOFF_NETLIST at run time. Not a deck to run on its own.
* Both supplies at 0 V: the unpowered circuit solves its operating point at once (review D10). The drawn values:
* res_high_po's two resistors (head and body, at tnom, with their models' tc1, tc2 and tnom), each MOSFET's delvto.
.control
set num_threads=1
* twelve digits: the probe row compares one device to 0.001 ohm in 2937
set numdgt=12
alter vavdd dc = 0
alter @vpvdd[sin] = [ 0 0 20e3 ]
op
* device prints (tools/model_params.py)
.endc
.end
