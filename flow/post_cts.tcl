# Timing repair once the tree is built, with the clock propagated
set ::clock_tree_built 1
source $::env(TIA_SDC)

# Port drivers
# repair_design takes no slew limit from a port, so the buffer that drives
# each port with a max transition in the SDC is sized up here until the
# port's worst slew over both corners meets it. The slew_max property reads
# one edge only, so both edges are asked for.
proc port_slew {port} {
  expr {max([get_property $port slew_max_rise], [get_property $port slew_max_fall])}
}

set driver_sizes {buf_2 buf_4 buf_6 buf_8 buf_12 buf_16}
foreach port $driven_ports {
  set net [get_nets [get_full_name $port]]
  set driver [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
  foreach size $driver_sizes {
    if {[port_slew $port] <= $driven_transition} break
    replace_cell $driver sky130_fd_sc_hd__$size
    estimate_parasitics -placement
  }
  puts "[get_full_name $port]: [get_property [get_property $driver liberty_cell] name], slew [format %.3f [port_slew $port]] ns"
}

repair_timing_helper
detailed_placement
