model closed: operating point and closed-loop transimpedance of the transistors
.include benches/rig.inc
xload out vterm load

.param range=0
iph cath junction dc 0 ac 1
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* the levels that the block decks are biased at; on the macro's flat
* extraction the model bench reads s2, a label of the drawn core, as xamp_s2
op
let in_v = v(in)
let s2_v = v(xdut.xamp.s2)
let amp_out_v = v(xdut.amp_out)
let out_v = v(out)
wrdata levels.txt in_v s2_v amp_out_v out_v

save v(out)
ac dec 40 1e4 10e9
wrdata ac_high.txt v(out)

alterparam range=1
reset
ac dec 40 1e4 10e9
wrdata ac_low.txt v(out)
.endc
.end
