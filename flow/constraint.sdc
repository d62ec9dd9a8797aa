# CLOCKS
set clk_period 8.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name fdiv -period $clk_period [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# DETECTOR DECISION
# early settles 0.05 to 1.0 ns after the rising edge of clk_ref at the port and is captured on
# the falling edge, so it is timed against the rising edge without a reference pin.
set_input_delay -clock clk_ref -max 1.0 [get_ports early]
set_input_delay -clock clk_ref -min 0.05 [get_ports early]

# REGISTER PORT AND OUTPUTS
set inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay -clock clk_ref -max [expr {0.25 * $clk_period}] $inputs
set_input_delay -clock clk_ref -min [expr {0.02 * $clk_period}] $inputs
set_output_delay -clock clk_ref -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# RESET
# rst_n asserts at any time and deasserts with the same budget as the register port, which
# times its release at every clk_ref register (recovery and removal).
set_input_delay -clock clk_ref -max [expr {0.25 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk_ref -min [expr {0.02 * $clk_period}] [get_ports rst_n]

# FDIV CROSSING
# Only the Gray count crosses into clk_ref, through two flops. Its path is held under one fdiv
# period from the launching flop, so the bits' skew stays below the time between two counts and
# the sampler sees at most one bit change. Hold does not apply across the crossing.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]

# The fdiv counter takes rst_n straight, and only differences of its count are used, so its
# release is not timed against fdiv.
set_false_path -from [get_clocks clk_ref] -to [get_clocks fdiv]
