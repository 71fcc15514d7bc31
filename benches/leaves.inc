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
* the macro's wiring between the leaves, from its extraction (make extracted)
.include build/extracted/macro_loads.inc
xwiring in amp_out out bias_n power_down range_low light over detect_enable macro_loads
xload out vterm load

* control pins through 500 ohm
rrange range_drive range_low 500
rpd pd_drive power_down 500
rdetect detect_drive detect_enable 500
