dc: operating point from the end of a transient, no photocurrent
.include benches/leaves.inc
.option klu
* global loop closed; buffer supplies through ammeters
vclose feedback in 0
vfollower vdd vdd_buf 0
vsink vss_buf 0 0

iph cath junction dc 0
vrange range_drive 0 0
vpd pd_drive 0 0
vdetect detect_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vterm) v(amp_out) v(xamp.s2) i(vfollower) i(vsink)

tran 100p 300n
let s2 = v(xamp.s2)
let ifollower = i(vfollower)
let isink = i(vsink)
wrdata dc.txt v(out) v(vterm) v(amp_out) s2 ifollower isink
.endc
.end
