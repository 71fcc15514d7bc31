# Sign-off figures of the routed controller at one Liberty corner, from
# 6_final.odb and its SPEF. One corner a session, so that no latency mixes
# two corners.
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(TIA_SDC)
read_spef $results/6_final.spef

# timing
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# cells and area, fill and tap cells left out
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)} [$master getName]]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells $cells"
puts "area_um2 [format %.1f $area]"

# power with the clock at every register, as while deciding
report_power -digits 9
