detector_off: supply current of the range detector alone, disabled, as in power-down
.include cells/tia_range_detect.spice

* power-down holds amp_out and bias_n at vss and the enable at 0
vdetect vdd_detect 0 {vdd}
vamp amp_out 0 0
vbias bias_n 0 0
venable enable 0 0
cload_light light 0 5f
cload_over over 0 5f
xdetect amp_out light over enable bias_n vdd_detect 0 tia_range_detect

.control
set wr_singlescale
set wr_vecnames
save i(vdetect)
tran 100p 100n
wrdata detector_off.txt i(vdetect)
.endc
.end
