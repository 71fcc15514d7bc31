psrr: supply gain from vdd to the pin beside the transimpedance, both ranges
.include benches/rig.inc
xload out vterm load

.param range=0
iph cath junction dc 0 ac 1
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* Each range runs twice, the photocurrent alone and then vdd alone. reset
* takes both AC magnitudes back to the deck's.
save v(out) v(vdd)
ac dec 40 1e5 1e9
wrdata psrr_signal_high.txt v(out)
alter iph acmag=0
alter vdd acmag=1
ac dec 40 1e5 1e9
wrdata psrr_supply_high.txt v(out) v(vdd)

alterparam range=1
reset
save v(out) v(vdd)
ac dec 40 1e5 1e9
wrdata psrr_signal_low.txt v(out)
alter iph acmag=0
alter vdd acmag=1
ac dec 40 1e5 1e9
wrdata psrr_supply_low.txt v(out) v(vdd)
.endc
.end
