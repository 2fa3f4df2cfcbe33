###############################################################################
# Created by write_sdc
###############################################################################
current_design mdll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name div -period 8.0000 [get_ports {div}]
set_propagated_clock [get_clocks {div}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {early}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {early}]
set_output_delay 3.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fine[0]}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {div}]\
    -to [get_clocks {clk}] 5.0000
set_max_delay\
    -from [get_ports {rst_n}] 5.0000
set_false_path -hold\
    -from [get_clocks {div}]\
    -to [get_clocks {clk}]
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {bias_en}]
set_load -pin_load 0.0200 [get_ports {cal_fail}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {early}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
# Design Rules
###############################################################################
