step: photocurrent step response in both ranges
.include benches/rig.inc
.option klu
xload out vterm load

* 20 uA step in the high range, 100 uA in the low range, 50 ps edges
.param range=0
.param istep={20u + range*80u}
iph cath junction pwl(0 0 20n 0 20.05n {istep})
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)

tran 5p 60n 0 10p
wrdata step_high.txt v(out)

alterparam range=1
reset
tran 5p 60n 0 10p
wrdata step_low.txt v(out)
.endc
.end
