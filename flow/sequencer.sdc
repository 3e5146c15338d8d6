create_clock -name clk -period 31.25 [get_ports clk]
if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# 10 fF, about one kit inverter and its wire in the macro
set_load 0.01 [all_outputs]

# pd is asynchronous to clk: its release passes the two-stage synchroniser and its assertion resets every flop
# at once. Its paths keep a setup bound of one period and have no hold check.
set_input_delay 0 -clock clk [get_ports pd]
set_false_path -hold -from [get_ports pd]

# The enables go to analog switches, which follow them within a fifth of a period. clk_q is the quantizer's clock
# and gets no output delay; its gate's enable is timed by the gate's own setup and hold.
set_output_delay 6.25 -clock clk [get_ports {bias_en int_reset loop_en ready}]
