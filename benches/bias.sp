bias: tracking current of one sink unit after power-down release
.include benches/frontend.inc
.include cells/tia_bias.spice

vdd vdd 0 {vdd}

* power-down released at 20 ns through 500 ohm
vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pd_drive power_down 500

xbias bias_n power_down vdd 0 tia_bias

* the buffer's sink, ten units with their drains at the pin level, xs0 read alone
vhold hold 0 {vterm}
vunit hold unit_drain 0
xs0 unit_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs1 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs2 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs3 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs4 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs5 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs6 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs7 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs8 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs9 hold bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8

.control
set wr_singlescale
set wr_vecnames
save i(vunit)
tran 20p 400n
let iunit = i(vunit)
wrdata bias.txt iunit
.endc
.end
