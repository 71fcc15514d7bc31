* Kukielka amplifier core with range switch and power-down headers

.subckt tia_amp in feedback amp_out range_low power_down vdd vss

* input stage
* 20 x 5 um at about 5 uA/um: gm1 near 13 mS for T about 5, Cgs kept near 0.2 pF
xm1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.9 pd=106 ps=116

* second stage, body tied to s2
* M2 sits in an isolated p-well so its Vgs carries no body effect; otherwise
* d1 = Vgs1 + Vgs2 leaves RL1 under 0.2 V at ss_cold and 1.71 V.
* 12 x 5 um: about 15 uA/um at 0.9 mA, Cgs bootstrapped by RE2
xm2 amp_out d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1

* power-down headers
* Ron about 30 and 20 ohm at tt, 3 to 4 % of RL1 and RL2. L = 0.35 um because
* at 0.15 um their subthreshold leakage alone was 2.6 uA at ff_hot.
xh1 h1 power_down vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.35 nf=18 ad=13 as=14.5 pd=95.2 ps=106
xh2 h2 power_down vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.35 nf=28 ad=20.3 as=21.8 pd=148 ps=159

* Resistors are one array of equal res_high_po units, w=1.41 l=3.2 (about
* 1.0 kohm at tt), so gain, range step and the sink's tracking reference are
* ratios of counts.

* RL1, 1 unit: 0.5 V drop at 0.5 mA leaves d1 = Vgs1 + Vgs2
xrl1 h1 d1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RL2, 2 units in parallel: 0.45 V drop at 0.9 mA, amp_out near 1.3 V
xrl2a h2 amp_out vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrl2b h2 amp_out vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RE2, 3 strings of 2 units: 667 ohm, M2 current Vgs1/RE2 near 0.9 mA
xre2a1 s2 re2a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2a2 re2a vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2b1 s2 re2b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2b2 re2b vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2c1 s2 re2c vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2c2 re2c vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RF1, 7 units in series: 7 kohm, Zt_inf = (1 + RF1/RE2) R_eff
xrf1a s2 rf1a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1b rf1a rf1b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1c rf1b rf1c vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1d rf1c rf1d vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1e rf1d rf1e vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1f rf1e rf1f vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf1g rf1f feedback vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* low-range branch across RF1, 1 unit
* RF1/7 in parallel with the switch gives 12.0 dB at tt; it was sized from
* the closed loop, because the direct path through M2 and the RF2 loading
* make the ideal (1 + RF1/RE2) ratio read about 1 dB high.
xrb feedback branch vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* RF2, 3 units in series: local shunt feedback, moves the d1 pole up
xrf2a amp_out rf2a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2b rf2a rf2b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrf2c rf2b d1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* peaking capacitors across RE2
* 7 x 7 um each, about 100 fF; both in the high range put the CE zero near
* 1.4 GHz and lift the closed loop from 430 to 550 MHz with no peaking.
* The low range keeps only the fixed one.
xcea s2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xceb s2 ce_switched sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xswitch branch s2 ce_switched range_low range_high vss tia_range_switch

* range inverter, minimum sizes: it drives only the CE switch gate
xinvp range_high range_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn range_high range_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_amp
