current_design sequencer

set clk_period 20.0
# inputs and outputs each get 30 % of the period outside the block
set port_budget [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The outputs drive the kit's sg13g2_buf_1 ahead of each level shifter.
set buffer_input 0.0
foreach pin [get_lib_pins */sg13g2_buf_1/A] {
    set buffer_input [expr {max($buffer_input, [get_property $pin capacitance])}]
}
set_load $buffer_input [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The sequencer has no reset synchroniser, so the controller must release rst_n on clk, and it is timed like start.
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
