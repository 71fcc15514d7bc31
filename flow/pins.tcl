# Pin positions, fixed
# Control pins on the top edge (met2), the detector's on the left edge (met3)
# and range_sel on the bottom edge (met2), straight above tia_amp's right end.
foreach {pin x} {clk 10.35 power_down 17.25 auto_range 24.15 range_low 31.05 range_state 37.95} {
  place_pin -pin_name $pin -layer met2 -location [list $x 50.0] -pin_size {0.28 1.0}
}
foreach {pin y} {light 19.38 over 26.18 detect_enable 32.98} {
  place_pin -pin_name $pin -layer met3 -location [list 0.0 $y] -pin_size {1.0 0.3}
}
place_pin -pin_name range_sel -layer met2 -location {44.85 0.0} -pin_size {0.28 1.0}
