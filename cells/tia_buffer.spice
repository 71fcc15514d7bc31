* Output follower into 50 ohm, sink and power-down clamp

.subckt tia_buffer amp_out out bias_n power_down vdd vss

* follower
* 40 x 5 um lvt at about 21 uA/um: 1/(gm + gmb) near 17 ohm, so the pin's
* 50 ohm comes mostly from the series resistor below and holds over corners
xmf vdd amp_out source vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.4 pd=212 ps=222

* series resistor, 4 units of 100 ohm in parallel: 25 ohm
* Wide units carry the load current (up to 4 mA) at low current density.
* l = 0.51 because Magic's 5.73 um generator at l = 0.5 leaves a 10 nm sliver
* of resistor body that fails its own P+poly.1a check. The longer body adds
* about 0.6 % to each unit, whose 100 ohm is mostly its two ends.
xrs0 source out vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs1 source out vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs2 source out vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs3 source out vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* sink, ten copies of the bias diode unit (w=20 l=0.5 nf=4): 10:1 from
* bias_n, 4.7 mA at tt, Vdsat 0.18 V at ss_cold
xs0 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs1 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs2 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs3 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs4 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs5 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs6 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs7 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs8 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8
xs9 source bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8

* power-down clamp of amp_out, turns the follower off
* 1 um: amp_out has no supply in power-down, so only leakage is held
xmc amp_out power_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_buffer
