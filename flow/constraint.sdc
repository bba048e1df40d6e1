current_design ps_pmseq

set clock_period 10.0
create_clock -name clk -period $clock_period -waveform {0 5} [get_ports CLK]
set_clock_transition 0.1 [get_clocks clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# PD and RST_N change while CLK is low, from 0.5 ns after the fall to
# t_wake (1.0 ns) before the next rise
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {PD RST_N}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {PD RST_N}]
set_input_transition 0.1 [all_inputs]

# the enable of the clock AND gate must be stable while CLK is high
set_clock_gating_check -setup 0.1 -hold 0.1

# CLAMP valid 1.5 ns after the rise, HDR_OFF 1.5 ns after the fall or after
# a release
set_output_delay -clock clk -max [expr {$clock_period - 1.5}] [get_ports CLAMP]
set_output_delay -clock clk -min 0.0 [get_ports CLAMP]
set_output_delay -clock clk -clock_fall -max [expr {$clock_period - 3.5}] [get_ports HDR_OFF]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports HDR_OFF]

# reset assertion is asynchronous
set_false_path -from [get_ports RST_N] -to [get_ports CLAMP]

# The set of the header flop never releases into a clock edge: with PD high
# the clock enable is already low, and with PD low the clear is asserted at
# the same time. Without this the flow delays SET_B for a removal check, and
# a reset release then drops HDR_OFF later than a PD release.
set_false_path -from [get_ports RST_N] -to [get_pins header_flop/SET_B]

# header gate, a 150 um by 0.15 um PMOS, and the CLAMP net into ps_core
set_load 0.35 [get_ports HDR_OFF]
set_load 0.05 [get_ports CLAMP]

# a minimum output cell takes about 1.2 ns into the header gate at ss
set_max_transition 0.6 [get_ports {HDR_OFF CLAMP}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
