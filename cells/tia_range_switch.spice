* Range switches of the feedback network

.subckt tia_range_switch branch s2 ce_switched range_low range_high vss

* RF1 trim: joins the low-range branch to s2
* 15 um: Ron about 90 ohm at tt, counted into the 12 dB step
xm_rf branch range_low s2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.2 ps=21.2

* CE trim: grounds the switched peaking capacitor in the high range
* 20 um: Ron about 65 ohm, small against 1/(2 pi f 2 CE) up to 1 GHz
xm_ce ce_switched range_high vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8

.ends tia_range_switch
