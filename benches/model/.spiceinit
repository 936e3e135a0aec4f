* ngspice start-up file for the model's block decks, as benches/blk/ has (run from this folder: ngspice -b X.sp).
* ngbehavior=hsa makes the kit bin fingered devices on width per finger (without it, nf > 1 can stop a run).
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
