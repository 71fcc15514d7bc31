* startup: bias reference and sink after slow and fast supply ramps and a power-down release

.option klu
.param steady=0 ramp=10u pd_level=0 release=20n

vsupply vdd 0 pwl(0 {vdd*steady} {ramp} {vdd})
vpd pd_drive 0 pwl(0 {vdd*pd_level} {release} {vdd*pd_level} {release+200p} 0)
rpd pd_drive power_down 500

xbias bias_n power_down vdd 0 tia_bias

* reference current: a copy of xm1 on line_n with its drain held at line_n's
* level, because extraction renames the devices inside the bias
eref ref_hold 0 xbias.line_n 0 1
vref ref_hold ref_drain 0
xref ref_drain xbias.line_n 0 0 sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* buffer sink, ten units on bias_n, drains held at 0.5 V
vhold hold 0 0.5
vsink hold sink_drain 0
xs0 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs1 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs2 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs3 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs4 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs5 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs6 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs7 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs8 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs9 sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8

.control
set wr_singlescale
set wr_vecnames

* slow ramp
save i(vref) i(vsink)
tran 1n 12u
let iref = i(vref)
let isink = i(vsink)
wrdata startup_slow.txt iref isink

* fast ramp
alterparam ramp=10n
reset
save i(vref) i(vsink)
tran 50p 1u
let iref = i(vref)
let isink = i(vsink)
wrdata startup_fast.txt iref isink

* power-down release
alterparam steady=1
alterparam pd_level=1
reset
save i(vref) i(vsink)
tran 20p 400n
let iref = i(vref)
let isink = i(vsink)
wrdata startup_pd.txt iref isink
.endc

.end
