model buffer: follower from amp_out into the terminated load
.include benches/frontend.inc

vdd vdd 0 {vdd}
vterm vterm 0 {vterm}

.param amp_out_level=1.3
vamp amp_out 0 dc {amp_out_level} ac 1
xbuf amp_out out bias_n power_down vdd 0 tia_buffer
xbias bias_n power_down vdd 0 tia_bias
* the macro's wiring on the bias line and the pin, from its extraction
.include build/extracted/macro_loads.inc
xwiring 0 0 out bias_n 0 0 0 0 0 macro_loads
xload out vterm load
rpd pd_drive power_down 500
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 40 1e5 20e9
wrdata buffer.txt v(out)
.endc
.end
