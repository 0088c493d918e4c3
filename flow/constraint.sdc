# LAKRO search logic constraints

current_design lakro_cal

# 26 MHz reference clock
set period 38.46
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The latch decides after the strobe on the falling edge and is registered on the next rising edge
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports cmp]

# The release of rst_n is asynchronous to clk and reaches the search through a two-flop
# synchroniser, so this budget only bounds the reset net's delay into the synchroniser
set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# use_ext and code_ext are quasi-static, so only their net delay is bounded
set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports {use_ext code_ext[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {use_ext code_ext[*]}]

# The drivers take every output to the banks and the replica well inside a cycle
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
