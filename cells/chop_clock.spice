* chop_clock as its RTL (rtl/chop_clock.sv, compiled by `make` to build/chop_clock.vvp), run by ngspice's d_cosim
* in Icarus, behind bridges with explicit 100 ps edges (XSPICE bridges default to 1 ns). Inputs are read at AVDD/2;
* outputs swing AGND to AVDD. Logic, not transistors: the digital block of the whole circuit.
.subckt chop_clock CLK RST_N DIV20 CHOP EN TREL AVDD AGND
* one threshold at mid-rail (in_low = in_high): adc_bridge outputs UNKNOWN for in_low < v < in_high, and a
* CLK sample landing in that band gave Icarus 0->x->1, two posedges for one edge (chop halves of 9.5 CLK).
* AVDD is a DC supply in every whole-circuit bench.
acc_in [CLK RST_N DIV20] [clk_d rstn_d div20_d] cc_adc
acc_logic [clk_d rstn_d div20_d] [chop_d en_d trel_d] cc_vlog
acc_out [chop_d en_d trel_d] [CHOP EN TREL] cc_dac
.model cc_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model cc_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100e-12 t_fall=100e-12)
.model cc_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/chop_clock.vvp"]
.ends
