steps range change: manual change to the low range in the middle of a 100 uA burst
.include benches/rig.inc
.include benches/steps/prbs7.inc
.option klu
xload out vterm load

.param tmax=5p
.param tstop=67.35n
.param change=34.75n
.csparam tmax={tmax}
.csparam tstop={tstop}

* 100 uA peak, powered up from the start, range_low ramped up in 150 ps
gph cath junction bits 0 100u
vrange range_drive 0 pwl(0 0 {change} 0 {change + 150p} {vdd})
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran $&tmax $&tstop 0 $&tmax
wrdata steps_range.txt v(out)
.endc
.end
