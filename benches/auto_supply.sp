auto_supply: supply current of the automatic mode, dark, waiting for light and in power-down
.include benches/rig_core.inc
xload out vterm load

* released at 20 ns and waiting for light, then held in power-down
.param asleep=0
iph cath junction dc 0
vauto auto_drive 0 {vdd}
vrange range_drive 0 0
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n {vdd*asleep})
vclk clk_drive 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)

.control
set wr_singlescale
set wr_vecnames
save i(vdd)

tran 100p 200n
wrdata auto_waiting.txt i(vdd)

alterparam asleep=1
reset
tran 100p 200n
wrdata auto_asleep.txt i(vdd)
.endc
.end
