steps case: a current that flips with its own node, so that no step can follow it
.param tmax=10p
.param tstop=2n
.csparam tmax={tmax}
.csparam tstop={tstop}
vgo go 0 pwl(0 0 1n 1)
bflip 0 a i = v(go) > 0.5 ? 1m * (1 - 2 * (v(a) > 0.5)) : 0
r1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata case.txt v(a)
.endc
.end
