* Range controller, quick view: logic through d_cosim, transistor buffers at every boundary

.subckt tia_range_ctrl clk power_down auto_range range_low light over range_sel range_state detect_enable vdd vss

* The logic is logic/tia_range_ctrl.sv, built by `make logic` with Verilator.
* Its d_cosim model, tia_range_ctrl_logic, is defined in the bench rig,
* because only a deck can name the built file by the project's root.
* Bridges stand inside the logic only: each input bridge reads the output of
* a CMOS buffer below, and each output bridge drives the first gate of one.
aadc [clk_buf power_down_buf auto_range_buf range_low_buf light_buf over_buf] [clk_d power_down_d auto_range_d range_low_d light_d over_d] tia_range_ctrl_adc
acore [clk_d power_down_d auto_range_d range_low_d light_d over_d] [range_sel_d range_state_d detect_enable_d] tia_range_ctrl_logic
adac [range_sel_d range_state_d detect_enable_d] [range_sel_pre range_state_pre detect_enable_pre] tia_range_ctrl_dac
.model tia_range_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tia_range_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* input buffers, two minimum inverters each
* The pins come through 500 ohm and the comparators end in an inverter, so
* each sees one small gate as its load.
xpd_a power_down_n power_down vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpd_b power_down_n power_down vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpd_c power_down_buf power_down_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpd_d power_down_buf power_down_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

xauto_a auto_range_n auto_range vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xauto_b auto_range_n auto_range vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xauto_c auto_range_buf auto_range_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xauto_d auto_range_buf auto_range_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* clock receiver, a NOR3 of clk, power_down and not auto_range, inverted
* The logic's clock gate stops only its own flops. Holding clk_buf high here
* too keeps the receiver still in power-down and in the manual mode, where a
* clock left running at the pin drew 1.1 uA at tt and 2.2 uA at ff_hot. It is
* held high rather than low so that release never makes a rising edge of its
* own: the first edge that the logic counts is always one of the pin's.
* Three PMOS in series, so they are twice as wide.
xclk_a clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_b clk_n power_down_buf vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_c clk_n auto_range_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_d clk_mid1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xclk_e clk_mid2 power_down_buf clk_mid1 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xclk_f clk_n auto_range_n clk_mid2 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xclk_g clk_buf clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_h clk_buf clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

xlow_a range_low_n range_low vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlow_b range_low_n range_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlow_c range_low_buf range_low_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlow_d range_low_buf range_low_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

xlight_a light_n light vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlight_b light_n light vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlight_c light_buf light_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlight_d light_buf light_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

xover_a over_n over vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xover_b over_n over vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xover_c over_buf over_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xover_d over_buf over_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* manual bypass
* d_cosim holds its outputs at 0 in every DC operating point, so a range that
* only the logic passes on never reaches an .ac or .noise bench. In the manual
* mode range_sel and range_state therefore take range_low from its input
* buffer through these transmission gates, and the logic's own outputs, equal
* to range_low there, are used in the automatic mode only.
xsel_manual_n range_sel_mux auto_range_n range_low_buf vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsel_manual_p range_sel_mux auto_range_buf range_low_buf vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsel_auto_n range_sel_mux auto_range_buf range_sel_pre vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsel_auto_p range_sel_mux auto_range_n range_sel_pre vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xstate_manual_n range_state_mux auto_range_n range_low_buf vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xstate_manual_p range_state_mux auto_range_buf range_low_buf vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xstate_auto_n range_state_mux auto_range_buf range_state_pre vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xstate_auto_p range_state_mux auto_range_n range_state_pre vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* range_sel driver
* The RF1 switch and the range inverter of tia_amp are about 35 fF of gate.
* A 2 um / 4 um last stage (about 400 ohm) switches them in 200 ps, as the
* 500 ohm pin drive did before.
xsel_a range_sel_n range_sel_mux vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsel_b range_sel_n range_sel_mux vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsel_c range_sel range_sel_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_d range_sel range_sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range_state pin driver, 50 fF of load
xstate_a range_state_n range_state_mux vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xstate_b range_state_n range_state_mux vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xstate_c range_state range_state_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstate_d range_state range_state_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detect_enable driver, a few gates in tia_range_detect
xenable_a detect_enable_n detect_enable_pre vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xenable_b detect_enable_n detect_enable_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xenable_c detect_enable detect_enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_d detect_enable detect_enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tia_range_ctrl
