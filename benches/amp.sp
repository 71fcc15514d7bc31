amp: core transimpedance at amp_out in the high range, with the follower as its load
.include benches/frontend.inc
.include cells/tia_buffer.spice
.include cells/tia_bias.spice

vdd vdd 0 {vdd}
vcath cath 0 {vdd}
vterm vterm 0 {vterm}

* the core with its global loop closed, loaded by the follower and bias as in
* the top cell; the clamp and the detector's gates, a few fF, move nothing at
* 10 MHz and are left out
xpd in cath junction photodiode
xamp in in amp_out range_low power_down vdd 0 tia_amp
xbuf amp_out out bias_n power_down vdd 0 tia_buffer
xbias bias_n power_down vdd 0 tia_bias
cw_bias bias_n 0 30f
xload out vterm load

* control pins through 500 ohm, high range, awake
rrange range_drive range_low 500
rpd pd_drive power_down 500
vrange range_drive 0 0
vpd pd_drive 0 0

iph cath junction dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(amp_out)
ac dec 40 1e6 100e6
wrdata amp_high.txt v(amp_out)
.endc
.end
