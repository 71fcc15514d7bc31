overload: DC photocurrent sweep of every MOS terminal net, both ranges
.include benches/leaves.inc
* global loop closed; buffer supplies through ammeters
vclose feedback in 0
vfollower vdd vdd_buf 0
vsink vss_buf 0 0

.param range=0
iph cath junction dc 0
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0
vdetect detect_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* Every net that a MOS terminal of tia_amp, tia_buffer, tia_bias, tia_clamp
* or tia_range_detect sits on.
* The photocurrent source is ideal, so at high current it lifts in well above
* vdd through RF1.
set amp = ( v(in) v(amp_out) v(range_low) v(power_down) v(vdd) v(xamp.d1) v(xamp.s2) v(xamp.h1) v(xamp.h2) v(xamp.branch) v(xamp.ce_switched) v(xamp.range_high) )
set buffer = ( v(bias_n) v(vdd_buf) v(vss_buf) v(xbuf.source) )
set bias = ( v(xbias.line_n) v(xbias.line_p) v(xbias.wide_source) v(xbias.vdd_switched) v(xbias.kick) v(xbias.sense_tail) v(xbias.kick_tail) v(xbias.cascode_p) v(xbias.active) v(xbias.follow_gate) v(xbias.vgs_copy) v(xbias.track_p) v(xbias.mirror_out) v(xbias.cascode_top) v(xbias.header_gate) )
set detect = ( v(clamp_in) v(xdetect.string_top) v(xdetect.light_level) v(detect_enable) v(xdetect.follower_drain) v(xdetect.follow_gate) v(xdetect.vgs_copy) v(xdetect.source_gate) v(xdetect.source_sink) v(xdetect.light_diode) v(xdetect.light_tail) v(xdetect.light_stage1) v(xdetect.light_tail_sink) v(xdetect.light_stage2) v(xdetect.light_sink) v(light) v(xdetect.over_diode) v(xdetect.over_tail) v(xdetect.over_stage1) v(xdetect.over_level) v(xdetect.over_tail_sink) v(xdetect.over_stage2) v(xdetect.over_sink) v(over) )

save $amp $buffer $bias $detect i(vsink)
dc iph 0 3m 5u
wrdata overload_high.txt $amp $buffer $bias $detect i(vsink)

alterparam range=1
reset
save $amp $buffer $bias $detect i(vsink)
dc iph 0 3m 5u
wrdata overload_low.txt $amp $buffer $bias $detect i(vsink)
.endc
.end
