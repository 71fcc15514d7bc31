* Range detector: light and over comparators on amp_out

.subckt tia_range_detect amp_out light over enable bias_n vdd vss

* level replica of the second stage
* A scaled copy of header, RL2, M2 and RE2 whose source is held at a copy of
* Vgs1, so the string drops the same share of amp_out's dark drop at every
* corner. Fed from a bias_n mirror alone, the string followed I2 only within
* about 10 % and light moved from 12 to 42 uA over the corners. The dark level
* sits about 9 units down, over taps 5 units and light 7.25 units down.
xh_replica string_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1/18 of xh2 at 1/18 of I2
xr1 string_top string1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr2 string1 string2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr3 string2 string3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr4 string3 string4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr5 string4 over_level vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr6 over_level string6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr7 string6 string7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrq1 string7 light_level vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ quarter unit, puts light at 20 uA at tt
xrq2 string7 light_level vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrq3 string7 light_level vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrq4 string7 light_level vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xs_string light_level enable follower_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, in the drain where its drop does not count
xm_follower follower_drain follow_gate vgs_copy vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ replica M2 at its 4.7 uA/um
xre1 vgs_copy re1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 12 units, 47 uA at tt
xre2 re1 re2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre3 re2 re3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre4 re3 re4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre5 re4 re5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre6 re5 re6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre7 re6 re7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre8 re7 re8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre9 re8 re9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre10 re9 re10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre11 re10 re11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre12 re11 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Vgs1 copy
xm_vgs follow_gate vgs_copy vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one M1 finger, near M1's current density and Vds
xp_source follow_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, lvt for headroom at ss_cold
xp_diode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_source source_gate enable source_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
xm_source source_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 9 uA at tt, 1.7 uA/um in xm_vgs

* light comparator, first stage
* amp_out drives the diode side, whose drain hardly moves, so its gate sees
* no Miller gain
* The pair is drawn in common centroid (in, ref, ref, in), so each side is two
* equal halves here too, one instance a finger, for LVS to match device for device.
xl_in_a light_diode amp_out light_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um2 keeps amp_out's load near 1.5 fF, short for gm
xl_in_b light_diode amp_out light_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_ref_a light_stage1 light_level light_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xl_in
xl_ref_b light_stage1 light_level light_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_diode light_diode light_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, Vsg 0.8 V leaves the input pair room at ss_cold
xl_mirror light_stage1 light_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xl_diode
xl_tail_switch light_tail enable light_tail_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable, 65 mV at tt
xl_tail light_tail_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tenth of the sink unit, 47 uA at tt

* light comparator, second stage and output
* The sink takes 1.5 times what xl_gain carries at balance, so the comparator
* trips 9 mV low and stage 1 swings less from its resting level. That saves 0.2
* to 0.3 ns at 20 mV overdrive, and the string taps absorb the offset.
xl_gain light_stage2 light_stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xl_mirror, small load on stage 1
xl_sink_switch light_stage2 enable light_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
xl_sink light_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 35 uA
xl_hold light_stage2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds light at 0 while disabled, minimum size
* L = 0.2 um because at 0.15 um each output PMOS leaked 48 nA at ff_hot while
* the output was held at 0
xl_outp light light_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_outn light light_stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, stage 2 sees little load

* over comparator, first stage
* a copy of the light comparator, device for device, so both trip points
* carry the same offset
xo_in_a over_diode amp_out over_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xl_in, halves for the common centroid
xo_in_b over_diode amp_out over_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_ref_a over_stage1 over_level over_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_ref_b over_stage1 over_level over_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_diode over_diode over_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_mirror over_stage1 over_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_tail_switch over_tail enable over_tail_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_tail over_tail_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* over comparator, second stage and output, as the light comparator's
xo_gain over_stage2 over_stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the light comparator
xo_sink_switch over_stage2 enable over_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_sink over_sink bias_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo_hold over_stage2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo_outp over over_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_outn over over_stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends tia_range_detect
