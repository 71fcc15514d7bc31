wake: power-down release with 50 uA present, high range
.include benches/rig.inc
.option klu
xload out vterm load

* pdsel=0 is the reference run that never powers down
.param pdsel=1
iph cath junction dc 50u
vrange range_drive 0 0
vpd pd_drive 0 pwl(0 {pdsel*vdd} 20n {pdsel*vdd} 20.2n 0)

.control
set wr_singlescale
set wr_vecnames
save v(out)

* the step control, not the 200 ps bound, sets the steps around the release
tran 20p 1u 0 200p
wrdata wake.txt v(out)

alterparam pdsel=0
reset
tran 20p 1u 0 200p
wrdata wake_ref.txt v(out)
.endc
.end
