# Range controller at 200 MHz
current_design tia_range_ctrl

create_clock -name clk -period 5.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Boundary
# The pins are driven through 500 ohm with 200 ps edges and the comparators
# end in an inverter, so every input arrives with 200 ps of edge and delay.
# range_sel switches the 35 fF of tia_amp's range switch and inverter gates,
# range_state drives 50 fF at the pin.
set data_inputs [get_ports {power_down auto_range range_low light over}]
set_input_transition 0.2 [all_inputs]
set_input_delay 0.2 -clock clk $data_inputs
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.035 [get_ports range_sel]
set_load 0.05 [get_ports range_state]
set_load 0.01 [get_ports detect_enable]

# Drivers
# range_sel must switch tia_amp's range in 200 ps and range_state gets the
# same edge. flow/post_cts.tcl sizes the drivers of these ports to the limit.
set driven_ports [get_ports {range_sel range_state}]
set driven_transition 0.2
set_max_transition $driven_transition $driven_ports

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
