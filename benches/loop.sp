loop: global loop gain from Tian's two injections at the in/feedback break
.include benches/leaves.inc
vbuf_p vdd_buf vdd 0
vbuf_n vss_buf 0 0

* x is the amplifier's input side of the break, y the feedback side
.param range=0 vac=1 iac=0
vlink_x in x 0
vlink_y feedback y 0
vprobe x y dc 0 ac {vac}
iprobe 0 x dc 0 ac {iac}

iph cath junction dc 0
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0
vdetect detect_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(x) i(vprobe)

ac dec 40 1e5 10e9
wrdata loop_high_v.txt v(x) i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1e5 10e9
wrdata loop_high_i.txt v(x) i(vprobe)

alterparam range=1
reset
ac dec 40 1e5 10e9
wrdata loop_low_i.txt v(x) i(vprobe)
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1e5 10e9
wrdata loop_low_v.txt v(x) i(vprobe)
.endc
.end
