model network: feedback factor of the feedback network alone
.include network.spice

* s2 driven, feedback held at AC ground as the virtual ground holds it
.param range=0 s2_level=0.5 in_level=0.6
vs2 s2 0 dc {s2_level} ac 1
vfeedback feedback 0 dc {in_level}
vlow range_low 0 {range*vdd}
vhigh range_high 0 {(1-range)*vdd}
xnetwork s2 feedback range_low range_high 0 feedback_network

.control
set wr_singlescale
set wr_vecnames
save i(vs2) i(vfeedback)

ac dec 40 1e5 20e9
wrdata network_high.txt i(vs2) i(vfeedback)

alterparam range=1
reset
ac dec 40 1e5 20e9
wrdata network_low.txt i(vs2) i(vfeedback)
.endc
.end
