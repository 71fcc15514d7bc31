* The TIA from its leaf cells, with the global loop open between in and
* feedback and the buffer's supplies on their own pins. A deck that includes
* it closes or breaks the loop, ties vdd_buf and vss_buf and drives
* detect_drive, the range detector's enable (0 in the manual mode).

.include benches/frontend.inc

vdd vdd 0 {vdd}
vcath cath 0 {vdd}
vterm vterm 0 {vterm}

xpd in cath junction photodiode
xamp in feedback amp_out range_low power_down vdd 0 tia_amp
xbuf amp_out out bias_n power_down vdd_buf vss_buf tia_buffer
xbias bias_n power_down vdd 0 tia_bias
* the clamp through an ammeter
xclamp clamp_in vdd 0 tia_clamp
vclamp in clamp_in 0
xdetect amp_out light over detect_enable bias_n vdd 0 tia_range_detect
* wire-load estimates, as in the top cell
cw_in in 0 1.5f
cw_amp_out amp_out 0 15f
cw_out out 0 15f
cw_bias bias_n 0 30f
cw_light light 0 10f
cw_over over 0 10f
cw_detect_enable detect_enable 0 10f
xload out vterm load

* control pins through 500 ohm
rrange range_drive range_low 500
rpd pd_drive power_down 500
rdetect detect_drive detect_enable 500
