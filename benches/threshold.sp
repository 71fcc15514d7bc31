threshold: DC sweep of the photocurrent in the manual high range, the detector's light and over trip points
.include benches/leaves.inc
* global loop closed, buffer on the supplies, detector enabled
vclose feedback in 0
vfollower vdd vdd_buf 0
vsink vss_buf 0 0

iph cath junction dc 0
vrange range_drive 0 0
vpd pd_drive 0 0
vdetect detect_drive 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(light) v(over) v(vdd)

* the trip bench's step, to twice the over trip point's upper limit
dc iph 0 120u 0.5u
wrdata threshold.txt v(light) v(over) v(vdd)
.endc
.end
