auto_burst_fast: automatic range decision over five bursts of 20 to 1000 uA, clock at 200 MHz
.include benches/rig_core.inc
.include benches/auto_burst_fast.inc
.option klu
xload out vterm load

* automatic mode, light from the stimulus include
gph cath junction stim 0 1
vauto auto_drive 0 {vdd}
vrange range_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(range_state) v(xdut.amp_out) i(vdd)

* 100 ps steps at most: the error count, ranges and levels match a 20 ps run
tran 20p 1.4u 0 100p
let amp_out = v(xdut.amp_out)
wrdata auto_burst_fast.txt v(out) v(in) v(range_state) amp_out i(vdd)
.endc
.end
