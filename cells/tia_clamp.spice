* Input clamp, holds M1's gate under 1.95 V with 1 mA of photocurrent

.subckt tia_clamp in vdd vss

* clamp PMOS, source on in, gate and drain on vss
* The well goes to vdd, not to in. Its reverse bias lifts |Vt| while in sits
* near 0.6 V, so the clamp stays in deep subthreshold through both linear
* ranges, and the well's capacitance lands on vdd instead of in.
* W = 8 um sinks 0.76 mA at in = 1.83 V at ss_cold, which holds 1 mA in the high range.
* L = 0.25 um because at 0.15 um the subthreshold current at the high range's
* 1 dB point reached 4.5 uA at ff_hot. nf = 2 puts in on the one inner strip.
xm_clamp vss vss in vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58

.ends tia_clamp
