steps case: the burst pattern through a 300 ps RC, which runs through cleanly
.include benches/steps/prbs7.inc
.param tmax=20p
.param tstop=2n
.csparam tmax={tmax}
.csparam tstop={tstop}
r1 bits out 1k
c1 out 0 300f
.control
set wr_singlescale
set wr_vecnames
save v(out)
tran $&tmax $&tstop 0 $&tmax
wrdata case.txt v(out)
.endc
.end
