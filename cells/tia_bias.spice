* Bias: beta multiplier, Vgs1/RE2 tracking reference and the sink's diode line

.subckt tia_bias bias_n power_down vdd vss

* beta multiplier, K = 4
xm1 line_n line_n vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ W/L 5.4 gives 40 uA with 3.05 kohm
xm2a line_p line_n wide_source vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four copies of xm1 for K = 4
xm2b line_p line_n wide_source vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xm2c line_p line_n wide_source vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xm2d line_p line_n wide_source vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xr1 wide_source wide_tap1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ three RE2-kind units, 3.05 kohm
xr2 wide_tap1 wide_tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr3 wide_tap2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xm3 line_n line_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA/um, Vsg 0.82 V at ss_cold leaves xm2 0.8 V
xm4 line_p line_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm3

* start-up
* The kick stays on until both line_n and bias_n run, so it also opens the
* cascodes, which xm19 alone cannot do while bias_n is dead.
xm5 kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 to 5 uA, the start-up's only current once running
xm6 kick line_n sense_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xm7, holds kick near 20 mV once both lines run
xm7 sense_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a tenth of the sink unit
xm8 line_p kick kick_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 140 uA out of line_p while kicking
xm9 cascode_p kick kick_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm8
xm10 kick_tail active vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, wide enough not to limit xm8 and xm9

* tracking reference, Vgs1 across ten RE2 units
xm11 follow_gate line_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xm3, 35 uA at tt
xm12 follow_gate vgs_copy vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one M1 finger at 7 uA/um
xm13 track_p follow_gate vgs_copy vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for low Vgs, keeps xm11 saturated at ss_cold
xr4 vgs_copy copy_tap1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 10.15 kohm, 60 uA at tt
xr5 copy_tap1 copy_tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr6 copy_tap2 copy_tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr7 copy_tap3 copy_tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr8 copy_tap4 copy_tap5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr9 copy_tap5 copy_tap6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr10 copy_tap6 copy_tap7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr11 copy_tap7 copy_tap8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr12 copy_tap8 copy_tap9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xr13 copy_tap9 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* mirror up to the sink diode
xm14 track_p track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=13.1 l=0.5 nf=4 ad=1.8995 as=2.8493 pd=14.26 ps=21.39 $ unit trimmed from 16 so the sink reads 4.7 mA at tt
xm15a mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ seven units, 4 uA/um keeps xm13 0.13 V over Vdsat at ss_cold
xm15b mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm15c mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm15d mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm15e mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm15f mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm15g mirror_out track_p vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* cascode, holds xm15 at the Vsd of xm14
* Without it xm15 sits 0.5 V deeper in saturation than xm14 at ff_hot, which
* adds 20 % to the ratio. At ss_cold there is no room for it and the ratio
* ends 5 % below its tt value.
xm16a bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ eight units, low density for a small drop at ss_cold
xm16b bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm16c bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm16d bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm16e bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm16f bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm16g bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm16h bias_n cascode_p mirror_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm17 cascode_top cascode_top vdd_switched vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ near xm14's current density
xm18 cascode_p cascode_p cascode_top vdd sky130_fd_pr__pfet_01v8_lvt w=13.6 l=0.5 nf=2 ad=1.972 as=3.944 pd=14.18 ps=28.36 $ near xm16's current density
xm19 cascode_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 1/9 of the sink unit, follows the mirror current over corners

* sink diode, unit of the buffer's sink
xm20 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8 $ Vdsat 0.18 V at ss_cold, 0.17 V to spare with its drain at 0.35 V

* power-down
* The header cuts the subthreshold current of the lvt PMOS, 0.7 uA at ff_hot
* without it. Pull-ups go to vdd itself, so the lines are held while
* vdd_switched sags.
xm21 active power_down vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.35 for low leakage in power-down
xm22 active power_down vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the pin
xm23 header_gate active vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 0.7 pF header gate
xm24 header_gate active vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the header on within 1 ns
xm25 vdd_switched header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ 25 mV drop at 0.65 mA
xm26 line_p active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line clamps only hold a settled line, minimum size
xm27 track_p active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm28 cascode_p active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm29 line_n power_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm30 follow_gate power_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31 bias_n power_down vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider, bias_n carries about 1 pF of sink gates

.ends tia_bias
