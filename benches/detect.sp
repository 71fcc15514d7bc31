detect: trip levels of the range detector alone at amp_out, slow ramp, enable asserted
.include cells/tia_range_detect.spice

vdd vdd 0 {vdd}

* bias_n from one sink unit of the buffer at its design current
ibias vdd bias_n 0.47m
xbias_diode bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* amp_out through the core's output resistance, from under its dark level
* up to vdd in 2 us, slow beside the comparators' few ns
vramp ramp 0 pwl(0 {vdd - 0.7} 0.2u {vdd - 0.7} 2.2u {vdd})
rsource ramp amp_out 500

* enable through 500 ohm, as from the controller's buffer
venable enable_drive 0 {vdd}
renable enable_drive enable 500

* each output drives an inverter and a buffer in the controller
cload_light light 0 10f
cload_over over 0 10f

xdetect amp_out light over enable bias_n vdd 0 tia_range_detect

.control
set wr_singlescale
set wr_vecnames
save v(amp_out) v(light) v(over) v(vdd)
tran 1n 2.2u
wrdata detect.txt v(amp_out) v(light) v(over) v(vdd)
.endc
.end
