recovery: output recovery after a 100 ns photocurrent pulse at the overload limit, both ranges
.include benches/rig.inc
xload out vterm load

* Pulse heights are the lowest overload limits over the six corners (1212
* and 1826 uA at ss_cold, with the input clamp), rounded down, so no corner
* goes over the rating.
.param range=0
.param ipulse_high=1.2m ipulse_low=1.8m
.param ipulse={ipulse_high + range*(ipulse_low - ipulse_high)}
iph cath junction pwl(0 0 50n 0 50.1n {ipulse} 150n {ipulse} 150.1n 0)
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)

tran 20p 400n
wrdata recovery_high.txt v(out)

alterparam range=1
reset
save v(out)
tran 20p 400n
wrdata recovery_low.txt v(out)
.endc
.end
