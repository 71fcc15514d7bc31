powerdown: supply current with power_down asserted
.include benches/rig.inc
.option klu
xload out vterm load

iph cath junction dc 0
vrange range_drive 0 0
vpd pd_drive 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save i(vdd)

tran 100p 200n
wrdata powerdown.txt i(vdd)
.endc
.end
