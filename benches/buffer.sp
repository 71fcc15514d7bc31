buffer: output resistance of the follower at out, amp_out held at its level
.include benches/frontend.inc

* amp_out's level at tt with no photocurrent, through about RL2
.param amp_level=1.32

vdd vdd 0 {vdd}
vamp amp_drive 0 {amp_level}
ramp amp_drive amp_out 500
vpd pd_drive 0 0
rpd pd_drive power_down 500

* the sink's gate line from a diode unit of the bias block's kind
ibias vdd bias_n 0.47m
xdiode bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8

xbuf amp_out out bias_n power_down vdd 0 tia_buffer

* 50 ohm port returned to vterm, which sets the pin's DC level as the termination does
rport out port 50
vport port 0 dc {vterm} ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 10 1e6 100e6
wrdata buffer.txt v(out)
.endc
.end
