# ---------------------------------------------------------------------------------------------------------------
# constraint.sdc: chop_clock's clock, I/O delays and 5 % derate
# ---------------------------------------------------------------------------------------------------------------
current_design chop_clock

# CLK: 2.1 MHz (476.19 ns), 50 +- 0.1 % duty; timed at 380 ns (2.63 MHz) with 0.5 ns edges. Setup uncertainty
# 2 ns: jitter and the 0.48 ns of a 0.1 % duty error on half-period paths, with margin; hold 0.2 ns (one edge)
create_clock -name clk -period 380.0 -waveform {0 190.0} [get_ports CLK]
set_clock_uncertainty -setup 2.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]
set_input_transition 0.5 [all_inputs]

# DIV20: from CLK's domain, 1 to 100 ns after CLK's rise
set_input_delay -max 100.0 -clock clk [get_ports DIV20]
set_input_delay -min 1.0 -clock clk [get_ports DIV20]

# RST_N: asynchronous at any CLK phase; it reaches only the reset synchroniser's two flops, whose release the
# second flop retimes (TREL resets the rest, timed as an ordinary path from CLK), so it is a false path
set_input_delay 0.0 -clock clk [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# CHOP, EN: 1 pF at the pin (jurlo.spice's pad load), at the pin within 10 ns of the CLK edge that moves them
set_load 1.0 [get_ports {CHOP EN}]
set_output_delay 0.0 -clock clk [get_ports {CHOP EN}]
set_max_delay 10.0 -to [get_ports {CHOP EN}]

# TREL: the carrier's release, ~300 um of wire and an inverter (jurlo.spice: 45 fF). The carrier's start mean
# moves ~2 mV per ns that TREL lags CLK's rising edge at the carrier (benches/blk/carrier_start.sp, tt), so within
# 5 ns of the edge (3 ns once the setup uncertainty is taken)
set_load 0.05 [get_ports TREL]
set_output_delay 0.0 -clock clk [get_ports TREL]
set_max_delay 5.0 -to [get_ports TREL]

# 5 % derate: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
