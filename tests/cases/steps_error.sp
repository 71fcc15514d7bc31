steps case: an unknown model, which ngspice reports as an error
.param tmax=10p
.param tstop=2n
.csparam tmax={tmax}
.csparam tstop={tstop}
vdd a 0 pwl(0 0 1n 1)
r1 a out 1k
m1 out out 0 0 no_such_model w=1u l=1u
.control
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata case.txt v(out)
.endc
.end
