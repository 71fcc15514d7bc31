steps burst: 400 Mb/s PRBS7 burst in the high range from the operating point
.include benches/rig.inc
.include benches/steps/prbs7.inc
.option klu
xload out vterm load

.param tmax=20p
.param tstop=47.35n
.csparam tmax={tmax}
.csparam tstop={tstop}

* 20 uA peak, powered up from the start
gph cath junction bits 0 20u
vrange range_drive 0 0
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran $&tmax $&tstop 0 $&tmax
wrdata steps_burst.txt v(out)
.endc
.end
