# sar_logic at 16 MHz
current_design sar_logic

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# controller side
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 12.5 -clock clk [get_ports {rst_n enable start}]

# The comparator decides within 10 ns of the cmp_clk rising edge, and the
# decision is taken on the falling edge half a cycle later.
set_input_delay 12.0 -clock clk [get_ports cmp]

set_output_delay 12.5 -clock clk [all_outputs]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
