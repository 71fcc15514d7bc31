* Kukielka amplifier core with range switch and power-down headers

.subckt tia_amp in feedback amp_out range_low power_down vdd vss

* input stage
* 20 x 5 um lvt, 0.2 mA at tt: gm1 near 4 mS with Cgs1 near 85 fF on the input.
* L = 0.18 um rather than 0.15 raises r_o1 to about 6 kohm, so T0 gains 8 % for
* 8 % less p1. The current is what RL1 leaves over two Vgs.
xm1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18 nf=20 ad=14.5 as=15.9 pd=106 ps=116

* second stage, body tied to s2
* M2 sits in an isolated p-well so its Vgs carries no body effect; otherwise
* d1 = Vgs1 + Vgs2 leaves RL1 under 0.2 V at ss_cold and 1.71 V.
* 36 x 5 um: 0.85 mA at under 5 uA/um keeps Vgs2 near 0.62 V, 90 mV under the
* 12-finger first cut, and that margin is stage 1's headroom at ss_cold.
xm2 amp_out d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=36 ad=26.1 as=27.6 pd=190 ps=201

* power-down headers
* Ron about 55 and 20 ohm at tt, under 4 % of RL1 and RL2. L = 0.35 um because
* at 0.15 um their subthreshold leakage alone was 2.6 uA at ff_hot.
xh1 h1 power_down vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
xh2 h2 power_down vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.35 nf=28 ad=20.3 as=21.8 pd=148 ps=159

* Resistors are one array of equal res_high_po units, w=1.41 l=3.2 (about
* 1.0 kohm at tt), so gain, range step and the sink's tracking reference are
* ratios of counts.

* RL1, 3 units in series: with r_o1 and RF2 it sets R_d1 near 1.7 kohm, which
* places p2 near 830 MHz for a high-range damping of 0.82 at tt with T0 = 5.9
* (4.9 at ss_cold)
xrl1a h1 rl11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrl1b rl11 rl12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrl1c rl12 d1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RL2, 2 units in parallel: 0.42 V drop at 0.85 mA, amp_out near 1.3 V
xrl2a h2 amp_out vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrl2b h2 amp_out vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RE2, 3 strings of 2 units: 667 ohm, M2 current Vgs1/RE2 near 0.85 mA
xre2a1 s2 re2a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2a2 re2a vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2b1 s2 re2b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2b2 re2b vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2c1 s2 re2c vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2c2 re2c vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RF1, 6 units in series and a tail of 4 in parallel: 6.25 kohm. The tail
* centres the range step near 12 dB over the corners; whole units gave 11.6 or 12.7 dB.
xrf1a s2 rf11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1b rf11 rf12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1c rf12 rf13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1d rf13 rf14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1e rf14 rf15 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1f rf15 rf1_tail vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1t1 rf1_tail feedback vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1t2 rf1_tail feedback vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1t3 rf1_tail feedback vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1t4 rf1_tail feedback vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* low-range branch across RF1, 1 unit
* sized from the closed loop, because the direct path through M2 and the RF2
* loading make the ideal (1 + RF1/RE2) ratio read high
xrb feedback branch vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* low-range lead capacitor across the branch unit
* 4 x 4 um, about 35 fF: its zero near 4 GHz lifts the low range's damping from
* 0.5 to 0.7. Extracted, the low range overshot 11 % at ss_hot without it. The
* bottom plate, with its substrate capacitance, goes on branch, not on the input.
xcb feedback branch sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* RF2, 16 units in series: light local feedback, so R_d1 stays near RL1 || r_o1
* and T0 high
xrf2a amp_out rf21 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2b rf21 rf22 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2c rf22 rf23 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2d rf23 rf24 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2e rf24 rf25 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2f rf25 rf26 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2g rf26 rf27 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2h rf27 rf28 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2i rf28 rf29 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2j rf29 rf210 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2k rf210 rf211 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2l rf211 rf212 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2m rf212 rf213 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2n rf213 rf214 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2o rf214 rf215 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2p rf215 d1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* peaking capacitors across RE2, both switched in the high range only
* 7 x 7 um each, about 100 fF: their zero lifts the high range from 420 to
* 490 MHz at tt with no overshoot. Left in the low range they cut its damping
* to 0.48 and gave 10 % overshoot at ss_cold.
xcea s2 ce_switched sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xceb s2 ce_switched sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xswitch branch s2 ce_switched range_low range_high vss tia_range_switch

* range inverter, minimum sizes: it drives only the CE switch gate
xinvp range_high range_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn range_high range_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_amp
