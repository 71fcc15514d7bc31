burst: power-down release, then a 400 Mb/s PRBS7 burst in each range
.include benches/rig.inc
.include benches/prbs7.inc
.option klu
xload out vterm load

* 20 uA peak in the high range, 200 uA in the low range
.param range=0
.param ipeak={20u + range*180u}
gph cath junction bits 0 {ipeak}
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

.control
set wr_singlescale
set wr_vecnames
save v(out)

* 40 ps steps at most; the steps bench runs a burst down to 2 ps
tran 5p 460n 0 40p
wrdata burst_high.txt v(out)

alterparam range=1
reset
tran 5p 460n 0 40p
wrdata burst_low.txt v(out)
.endc
.end
