###############################################################################
# Created by write_sdc
###############################################################################
current_design hopjit_popcount
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_cnt -period 10.0000 [get_ports {clk_cnt}]
set_propagated_clock [get_clocks {clk_cnt}]
set_input_delay 0.0000 -clock [get_clocks {clk_cnt}] -min -add_delay [get_ports {q[0]}]
set_input_delay 3.0000 -clock [get_clocks {clk_cnt}] -max -add_delay [get_ports {q[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk_cnt}] -min -add_delay [get_ports {rst_n}]
set_input_delay 3.0000 -clock [get_clocks {clk_cnt}] -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk_cnt}] -clock_fall -min -add_delay [get_ports {code[0]}]
set_output_delay 3.0000 -clock [get_clocks {clk_cnt}] -clock_fall -max -add_delay [get_ports {code[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {q[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
