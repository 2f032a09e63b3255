current_design hinlog_seq

# CLOCK
set clk_period 488.28125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVERS, LOADS AND DERATES
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is released at any time and only the two-stage synchroniser sees it, so
# recovery gets a bound of its own and removal is not checked.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# TRIM STROBE AND BUS
# trim_load comes from another clock domain and meets only the first flip-flop of its
# synchroniser. trim is held while trim_load is high and is sampled two clocks after the
# strobe has entered that synchroniser, so its path into the staging register is not timed.
set_false_path -from [get_ports trim_load]
set_false_path -from [get_ports {trim[*]}]
