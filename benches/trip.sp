trip: DC sweep of the photocurrent, pin compression of both manual ranges and the detector's trip points
.include benches/leaves.inc
* global loop closed, buffer on the supplies, detector enabled
vclose feedback in 0
vfollower vdd vdd_buf 0
vsink vss_buf 0 0

.param range=0
iph cath junction dc 0
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0
vdetect detect_drive 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(amp_out) v(light) v(over) v(vdd) i(vclamp)

* fine to past the high range's compression, coarse on to 1 mA for the clamp
dc iph 0 300u 0.5u
wrdata trip_high.txt v(out) v(in) v(amp_out) v(light) v(over) v(vdd) i(vclamp)
dc iph 0 1m 20u
wrdata trip_high_clamp.txt v(out) v(in) v(amp_out) v(light) v(over) v(vdd) i(vclamp)

alterparam range=1
reset
dc iph 0 1m 2u
wrdata trip_low.txt v(out) v(in) v(amp_out) v(light) v(over) v(vdd) i(vclamp)
.endc
.end
