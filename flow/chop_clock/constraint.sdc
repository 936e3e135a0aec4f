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

# RST_N, DIV20: from CLK's domain, 1 to 100 ns after CLK's rise
set_input_delay -max 100.0 -clock clk [get_ports {RST_N DIV20}]
set_input_delay -min 1.0 -clock clk [get_ports {RST_N DIV20}]

# CHOP, EN: 1 pF at the pin (jurlo.spice's pad load), at the pin within 10 ns of the CLK edge that moves them
set_load 1.0 [get_ports {CHOP EN}]
set_output_delay 0.0 -clock clk [get_ports {CHOP EN}]
set_max_delay 10.0 -to [get_ports {CHOP EN}]

# 5 % derate: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
