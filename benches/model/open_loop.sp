model open loop: amplifier output per feedback current, loop open at in/feedback
.include benches/leaves.inc
vbuf_p vdd_buf vdd 0
vbuf_n vss_buf 0 0

* in and feedback sit at the closed loop's input level, so the bias is the
* closed loop's, and feedback is held at AC ground as a virtual ground would be
.param range=0 in_level=0.6
vdrive in 0 dc {in_level} ac 1
vfeedback feedback 0 dc {in_level}

iph cath junction dc 0
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0
vdetect detect_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* input-referred voltage noise of the open amplifier, high range
noise v(amp_out) vdrive dec 40 1e6 1e9
setplot noise1
wrdata open_noise.txt inoise_spectrum

save v(amp_out) i(vfeedback) i(vdrive)
ac dec 40 1e5 20e9
wrdata open_high.txt v(amp_out) i(vfeedback) i(vdrive)

alterparam range=1
reset
ac dec 40 1e5 20e9
wrdata open_low.txt v(amp_out) i(vfeedback) i(vdrive)
.endc
.end
