* Burst-mode photodiode TIA, top level

.subckt tia in out range_low power_down auto_range clk range_state vdd vss
xamp in in amp_out range_sel power_down vdd vss tia_amp
xclamp in vdd vss tia_clamp
xbuf amp_out out bias_n power_down vdd vss tia_buffer
xbias bias_n power_down vdd vss tia_bias
xdetect amp_out light over detect_enable bias_n vdd vss tia_range_detect
xctrl clk power_down auto_range range_low light over range_sel range_state detect_enable vdd vss tia_range_ctrl

* wire-load estimates between blocks
* in: the clamp at the left edge of tia_amp, about 15 um of metal2 from the
* end of in's lead; amp_out: the core to the buffer and the detector; out:
* the buffer to the pin
cw_in in vss 1.5f
cw_amp_out amp_out vss 15f
cw_out out vss 15f
cw_bias bias_n vss 30f
cw_range_sel range_sel vss 20f
cw_light light vss 10f
cw_over over vss 10f
cw_detect_enable detect_enable vss 10f
.ends tia
