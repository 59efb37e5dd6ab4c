# Population counter constraints
set clk_period 10.0
set derate 0.05

# Clock
create_clock -name clk_cnt -period $clk_period [get_ports clk_cnt]

# Use the built tree once it exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Decisions
# q is budgeted from clk_cnt's tap at the reference root driver's input: the specification's 2.5 ns
# decision limit, counted from the later of a comparator's two clock inputs, plus the latest such
# input over the judged td range. The transfer bench read that input up to 0.701 ns after the tap
# at ss_cold, mismatch and kick included, and tb/insertion.sp puts ss at 1.08 V and 85 C 0.040 ns
# later than ss_cold on the extracted core. clk_cnt leaves the tap about 0.2 ns later still, which
# is kept as margin.
set decision_ns 2.5
set insertion_ns 0.75
set_input_delay -clock clk_cnt -max [expr {$decision_ns + $insertion_ns}] [get_ports q*]
set_input_delay -clock clk_cnt -min 0.0 [get_ports q*]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports q*]

# Reset
# Assertion is asynchronous, but release must be timed against the falling edge like q.
set_input_delay -clock clk_cnt -max 3.0 [get_ports rst_n]
set_input_delay -clock clk_cnt -min 0.0 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# Code
# The reader is assumed to take code on the next falling edge, with a 3 ns budget of its own.
set_output_delay -clock clk_cnt -clock_fall -max 3.0 [get_ports code*]
set_output_delay -clock clk_cnt -clock_fall -min 0.0 [get_ports code*]
set_load 0.01 [get_ports code*]

# Derate
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
