current_design ctrl

# CLOCK
create_clock -name clk -period 4000 [get_ports clk]
set_input_transition 1.2 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n}]

# CMP is valid within 3 us of the rising edge that sets a trial, the time that
# the comparator has to resolve, and is sampled at the next rising edge.
set_input_delay -clock clk -max 3000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# RST_N has no synchroniser. It must be released within 1 us after a falling
# edge, as in the benches, so that recovery and removal hold at both edges.
set_input_delay -clock clk -clock_fall -max 1000 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# OUTPUTS
# Each output is checked against both clock edges, so it must settle within
# 1 us of the edge that launches it.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 1000 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]

# LIMITS
set_max_fanout 16 [current_design]
