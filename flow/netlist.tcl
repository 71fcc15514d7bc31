# Routed netlist with power pins, cells with no devices left out
read_db $::env(FLOW_RESULTS)/6_final.odb
write_verilog -include_pwr_gnd -remove_cells $::env(FLOW_EMPTY_CELLS) $::env(FLOW_NETLIST)
