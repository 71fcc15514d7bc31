clamp: voltage on in as the input clamp alone sinks up to 5 mA
vdd vdd 0 {vdd}
iin 0 in dc 0
xclamp in vdd 0 tia_clamp

.control
set wr_singlescale
set wr_vecnames
save v(in)
dc iin 0 5m 10u
wrdata clamp.txt v(in)
.endc
.end
