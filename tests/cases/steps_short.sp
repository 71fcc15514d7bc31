steps case: a clean run that stops at half of tstop
.param tmax=10p
.param tstop=2n
.csparam tmax={tmax}
.csparam tstop={tstop}
vin a 0 pwl(0 0 1n 1)
r1 a out 1k
c1 out 0 100f
.control
set wr_singlescale
set wr_vecnames
let half = tstop / 2
tran $&tmax $&half 0 $&tmax
wrdata case.txt v(out)
.endc
.end
