supply: active supply current, high range, no photocurrent
.include benches/rig.inc
.option klu
xload out vterm load

iph cath junction dc 0
vrange range_drive 0 0
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save i(vdd)

tran 100p 200n
wrdata supply.txt i(vdd)
.endc
.end
