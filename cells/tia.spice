* Burst-mode photodiode TIA, top level

.subckt tia in out range_low power_down auto_range clk range_state vdd vss
xamp in in amp_out range_sel power_down vdd vss tia_amp
xclamp in vdd vss tia_clamp
xbuf amp_out out bias_n power_down vdd vss tia_buffer
xbias bias_n power_down vdd vss tia_bias
xdetect amp_out light over detect_enable bias_n vdd vss tia_range_detect
xctrl clk power_down auto_range range_low light over range_sel range_state detect_enable vdd vss tia_range_ctrl

.ends tia
