###############################################################################
# Created by write_sdc
###############################################################################
current_design range_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {data_valid}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {data_valid}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {range}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {range}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {range_sel}]\
           [get_ports {rst_n}]] 2.0000
set_false_path -hold\
    -from [list [get_ports {range_sel}]\
           [get_ports {rst_n}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {data_valid}]
set_load -pin_load 0.0100 [get_ports {range}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {range_sel}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
