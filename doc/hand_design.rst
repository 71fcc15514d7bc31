Hand design of the amplifier
============================

This note sizes the Kukielka amplifier from its pole-placement equations and
sets the hand figures beside the simulated ones. The reference paper is
M.-C. Chiang et al., "Analysis, Design, and Optimization of InGaP/GaAs HBT
Matched-Impedance Wide-Band Amplifiers With Multiple Feedback Loops", IEEE
Journal of Solid-State Circuits, vol. 37, no. 6, June 2002. Our copy of its
Section II lost the equations in transcription, so the expressions below are
derived again for this MOS circuit from the section's text and the circuit,
and are not read from the paper.

Each simulated figure names its run and its view. "Extracted" means that
tia_amp was simulated from the netlist that signoff extracts from the drawn
core (capacitance only), with tia_buffer and tia_bias from their schematics.
"Schematic" means every cell from cells/, with no wiring capacitance. Every
row's tt and worst figures, in both views, stand in the README's results
table, from the whole run at commit e4feab5.

Topology
--------

M1 (common source) drives d1 across RL1. M2 has RE2 from its source s2 to
ground and RF2 from amp_out back to d1, with RL2 as its drain load. RF1 closes
the global loop from s2 back to in. The photocurrent enters in, and the
follower with its series resistor drives the 50 ohm pin.

Two peaking capacitors across RE2 are switched in for the high range only.
The low range shunts RF1 with one unit and a switch, and a small MIM across
that unit adds a lead to the low range's feedback.

DC operating point
------------------

No DC current flows in RF1 without photocurrent, so in and s2 both sit at
Vgs1 and M2 carries I2 = Vgs1/RE2. The loop forces d1 = Vgs1 + Vgs2 and
stage 1 takes what RL1 gives it, I1 = (vdd - d1)/RL1 less the small RF2
current. Two consequences steer the sizing:

* The RL2 drop is I2 RL2 = Vgs1 RL2/RE2, independent of RF1. The
  transimpedance is taken from RF1, which sets no DC level.
* Stage 1 has only vdd - 2 Vgs of headroom. In this kit Vgs of
  nfet_01v8_lvt is about 0.57 V at M1's current density (0.62 V at
  ss_cold), so M2's body is tied to s2 to keep its Vgs free of body effect,
  and M2 runs under 5 uA/um so that its own Vgs stays near 0.62 V. RL1 then
  keeps 608 mV at tt and 379 mV at ss_cold, and I1 is
  0.20 mA and 0.10 mA.

Loop gain
---------

Break the loop at the gate of M1 and drive it with v_in. Stage 1 gives
v_d1 = -gm1 R_d1 v_in, and with the in node open at DC the feedback port
follows s2, which M2 drives as a source follower of gain F. The DC loop gain
is

.. math::

   T_0 = g_{m1} R_{d1} F, \qquad
   F = \frac{(g_{m2} - g_{ds2} A_2)\, R_{E2}}{1 + (g_{m2} + g_{ds2}) R_{E2}}

.. math::

   R_{d1} = R_{L1} \parallel r_{o1} \parallel \frac{R_{F2}}{1 + A_2}, \qquad
   A_2 = \frac{g_{m2} R_o}{1 + (g_{m2} + g_{ds2}) R_{E2}}

where R_L1 includes its header and R_o = RL2 || RF2 || r_o2 (1 + (g_m2 +
g_ds2) R_E2) is the resistance at amp_out. M2's output conductance cannot be
dropped. M2 runs at a Vds near 0.75 V with g_m2/g_ds2 near 17, and amp_out
swings against s2, so r_o2 takes about 9 % off F at tt.

The two open-loop poles belong to the input node and d1. The input node sees
R_in = R_F1 + R_E2 || 1/g_m2 and carries

.. math::

   C_{in} = C_{pd} + C_w + C_{fb} + C_{gs1} + C_{gd1}(1 + g_{m1} R_{d1})

where C_fb is the feedback node's own capacitance (the end of RF1 and the
low-range branch hanging on it). The loop bench breaks the loop between
feedback and in, but the closed loop joins them, so C_fb loads the input
like the photodiode does. Node d1 carries

.. math::

   C_{d1} = C_{w1} + C_{db1} + C_{gd1} + C_{gs2}(1 - F) + C_{gd2}(1 + A_2)

C_gd1 couples the two nodes, so their poles are not apart. They are the roots
of 1 + b_1 s + b_2 s^2, with

.. math::

   b_1 = R_{in} C_{in} + R_{d1} C_{d1}, \qquad
   b_2 = R_{in} R_{d1} \left(C'_{in} C'_{d1} + C_{gd1} (C'_{in} + C'_{d1})\right)

where C'_in and C'_d1 are the parts to ground, without C_gd1. This is the
usual pole splitting. With p_2 well above p_1, p_1 is close to
1/(2 pi b_1), so the input pole carries the d1 time constant too, and p_2 is
close to b_1/(2 pi b_2), above the d1 node alone. amp_out is left out of the
pair because the loop returns from s2, and amp_out reaches it only through
RF2 and C_gd2, whose Miller factor is already in C_d1.

With T(s) = T_0/((1 + s/p_1)(1 + s/p_2)) the closed loop has the
characteristic equation s^2 + (p_1 + p_2) s + (1 + T_0) p_1 p_2 = 0, so

.. math::

   \omega_n = \sqrt{(1 + T_0)\, p_1 p_2}, \qquad
   \zeta = \frac{p_1 + p_2}{2 \omega_n}

which is the form the paper states in its Section II: raising the loop gain
brings the two poles together, and a damping of 0.707 gives the maximally
flat response.

Pole placement
--------------

With p_2 well above p_1 the damping is about sqrt(p_2/((1 + T_0) p_1))/2,
and T_0 p_2 is close to stage 1's gain-bandwidth, g_m1/C_d1 times M2's
follower gain. Raising R_d1 therefore moves T_0 up and p_2 down together at
a nearly constant natural frequency, and brings the damping down as
1/sqrt(R_d1). T_0 is the lever worth pulling for its own sake, because the
transimpedance carries T/(1 + T) and the corners move T.

The first cut (revision 1c11a10) had R_d1 near 500 ohm: one RL1 unit, M1's
r_o at 0.15 um and a three-unit RF2 in parallel. Its loop fitted to
T_0 = 3.95, p_1 = 63 MHz and p_2 = 2.46 GHz at tt, a damping of 1.44, and
T_0 fell to 2.80 at ss_cold as M2's Vgs took the stage-1 headroom. The
re-sized core moves three things:

* M2 from 12 to 36 fingers, under 5 uA/um, so Vgs2 is about 90 mV lower
  and stage 1 keeps its headroom at ss_cold.
* R_d1 to about 1.7 kohm: RL1 three units, RF2 sixteen, and M1 at
  L = 0.18 um, which raises r_o1 and T_0 by 8 % for 8 % less p_1.
* The peaking capacitors into the high range alone, and a lead capacitor
  across the low-range branch, because the low range's p_1 is over four
  times the high range's and its damping is the lower of the two.

Stage 1 now runs on less current than in the first cut (0.20 mA at tt
and 0.10 mA at ss_cold, against 0.48 and 0.20 mA). M1 sits near weak
inversion, where g_m1 R_L1 follows the voltage across RL1 rather than the
current, so the headroom that the wider M2 gives back is what holds T_0 up
at ss_cold, and the longer RL1 string keeps R_d1 high.

The table gives the high range by hand and as fitted, at every corner and
crossing. The hand column takes gm, gds, the gate and junction capacitances
and the resistor unit from the operating point of the schematic at each
corner, and the photodiode and wiring capacitance as estimates.


.. list-table:: High-range loop gain by hand and fitted
   :header-rows: 1

   * - Corner
     - T0 hand
     - T0 fit
     - p1 hand (MHz)
     - p1 fit (MHz)
     - p2 hand (MHz)
     - p2 fit (MHz)
     - fn hand (MHz)
     - fn fit (MHz)
     - zeta hand
     - zeta fit
     - d1 alone (MHz)
   * - tt (tt, 1.8 V, 27 C)
     - 5.91
     - 5.93
     - 53
     - 50
     - 888
     - 835
     - 569
     - 537
     - 0.83
     - 0.82
     - 536
   * - ss_hot (ss, 1.71 V, 85 C, res high, cap high)
     - 4.96
     - 4.94
     - 49
     - 47
     - 638
     - 548
     - 431
     - 390
     - 0.80
     - 0.76
     - 407
   * - ss_cold (ss, 1.71 V, -40 C, res high, cap high)
     - 4.97
     - 4.93
     - 52
     - 49
     - 669
     - 597
     - 455
     - 418
     - 0.79
     - 0.77
     - 432
   * - ff_hot (ff, 1.89 V, 85 C, res low, cap low)
     - 5.85
     - 5.88
     - 59
     - 55
     - 1133
     - 1119
     - 674
     - 651
     - 0.88
     - 0.90
     - 682
   * - ff_cold (ff, 1.89 V, -40 C, res low, cap low)
     - 6.52
     - 6.56
     - 60
     - 56
     - 1327
     - 1415
     - 773
     - 773
     - 0.90
     - 0.95
     - 781
   * - ss_cold_rlow (ss, 1.71 V, -40 C, res low, cap low)
     - 4.51
     - 4.47
     - 71
     - 67
     - 829
     - 778
     - 568
     - 534
     - 0.79
     - 0.79
     - 551
   * - ff_hot_1v71_rhigh (ff, 1.71 V, 85 C, res high, cap high)
     - 5.25
     - 5.29
     - 46
     - 44
     - 787
     - 701
     - 476
     - 439
     - 0.88
     - 0.85
     - 490
   * - ff_hot_1v71_rlow (ff, 1.71 V, 85 C, res low, cap low)
     - 4.97
     - 5.01
     - 62
     - 58
     - 980
     - 945
     - 602
     - 575
     - 0.87
     - 0.87
     - 622
   * - ss_cold_1v89_rhigh (ss, 1.89 V, -40 C, res high, cap high)
     - 6.91
     - 6.88
     - 46
     - 44
     - 825
     - 762
     - 549
     - 511
     - 0.79
     - 0.79
     - 477

Hand figures use the formulas of the loop gain section with gm, gds, the gate and drain junction capacitances of M1 and M2, the headers' gds and the resistor unit from the operating_point run on the schematic at 0 uA. The photodiode's 100 fF, the wiring of 10 and 30 fF on in and d1 and the 50 fF of the feedback node are hand estimates, and C_E is left out. The last column is 1/(2 pi R_d1 C_d1), the d1 node alone. The fits are of the loop bench on the extracted core.

Runs at commit c34dd1a with uncommitted changes, through ``python3 doc/pole_table.py``:

* ``signoff sim doc/hand.toml operating_point --corner tt --schematic``
* ``signoff sim signoff/tia.toml loop --corner tt``
* ``python3 -m tia.polefit build/signoff/tia.sim.loop/spec/loop/tt``
* ``signoff sim doc/hand.toml operating_point --corner ss_hot --schematic``
* ``signoff sim signoff/tia.toml loop --corner ss_hot``
* ``python3 -m tia.polefit build/signoff/tia.sim.loop/spec/loop/ss_hot``
* ``signoff sim doc/hand.toml operating_point --corner ss_cold --schematic``
* ``signoff sim signoff/tia.toml loop --corner ss_cold``
* ``python3 -m tia.polefit build/signoff/tia.sim.loop/spec/loop/ss_cold``
* ``signoff sim doc/hand.toml operating_point --corner ff_hot --schematic``
* ``signoff sim signoff/tia.toml loop --corner ff_hot``
* ``python3 -m tia.polefit build/signoff/tia.sim.loop/spec/loop/ff_hot``
* ``signoff sim doc/hand.toml operating_point --corner ff_cold --schematic``
* ``signoff sim signoff/tia.toml loop --corner ff_cold``
* ``python3 -m tia.polefit build/signoff/tia.sim.loop/spec/loop/ff_cold``
* ``signoff sim doc/hand.toml operating_point --corner ss_cold_rlow --schematic``
* ``signoff sim signoff/tia.toml loop --corner ss_cold_rlow``
* ``python3 -m tia.polefit build/signoff/tia.sim.loop/spec/loop/ss_cold_rlow``
* ``signoff sim doc/hand.toml operating_point --corner ff_hot_1v71_rhigh --schematic``
* ``signoff sim doc/hand.toml loop --corner ff_hot_1v71_rhigh``
* ``python3 -m tia.polefit build/signoff/hand.sim.loop/spec/loop/ff_hot_1v71_rhigh``
* ``signoff sim doc/hand.toml operating_point --corner ff_hot_1v71_rlow --schematic``
* ``signoff sim doc/hand.toml loop --corner ff_hot_1v71_rlow``
* ``python3 -m tia.polefit build/signoff/hand.sim.loop/spec/loop/ff_hot_1v71_rlow``
* ``signoff sim doc/hand.toml operating_point --corner ss_cold_1v89_rhigh --schematic``
* ``signoff sim doc/hand.toml loop --corner ss_cold_1v89_rhigh``
* ``python3 -m tia.polefit build/signoff/hand.sim.loop/spec/loop/ss_cold_1v89_rhigh``

The hand figures once read T_0 16 to 23 % under the fit and p_1 34 to 39 %
over it at every corner. To find why, we opened the loop at tt in a deck
built from the loop bench. A large inductor from feedback to in keeps the
operating point of the closed loop and opens the loop above DC. A 1 A AC
current then goes into d1 (with in held at AC ground), into in, or into
feedback. The table sets the resulting figures beside the hand ones.

.. list-table:: Hand and open-loop figures at tt, high range
   :header-rows: 1

   * - Quantity
     - Hand
     - Schematic
     - Extracted
   * - R_d1 (ohm)
     - 1735
     - 1766
     - 1744
   * - F
     - 0.836
     - 0.824
     - 0.837
   * - T_0 = g_m1 R_d1 F
     - 5.91
     - 5.99
     - 5.93
   * - R_in (ohm)
     - 6400
     - 6467
     - 6465
   * - C_in without C_fb (fF)
     - 403
     - 403
     - 425
   * - C_fb (fF)
     - 50
     - 14
     - 51
   * - C_d1 (fF)
     - 171
     - 145
     - 192

Four terms were missing from the hand figures:

* The unit counts of RL1, RF2 and the RF1 tail in tia/hand_poles.py were
  two, ten and three, those of the core before re-sizing, rather than
  three, sixteen and four. They held the hand R_d1 at 1266 ohm, 28 % under
  the simulated 1766 ohm. tests/test_hand_poles.py now checks the counts
  against cells/tia_amp.spice.
* M2's r_o2 takes F from 0.915 to 0.836. With the right counts, T_0 is
  6.43 without it and 5.91 with it. The lower F also weakens the
  bootstrapping of C_gs2, which adds 14 fF to C_d1.
* The pole pair through C_gd1 puts R_d1 C_d1 into the time constant of p_1.
* C_fb, 51 fF on the extracted core, sits on in once the loop is closed.

With the simulated resistances and capacitances of the extracted core, the
pole pair gives p_1 = 49.5 MHz and p_2 = 822 MHz at tt against the fitted
49.8 and 835 MHz (b_1 = 3.41 ns against 3.39 ns, b_2 = 0.623 ns^2 against
0.610 ns^2), so the form holds there and what is left lies in the hand
capacitances. The hand T_0 is within 1 % of the fit at every corner. The
hand p_1 reads 4 to 7 % over it. The hand C_in matches the schematic's in
node, but the extracted one carries 22 fF more, mostly because the 2.6 fF of
wiring from in to d1 sees the Miller factor. The hand p_2 reads 8 to 16 %
over the fit at the four corners with the capacitors high and -6 to +7 % at
the rest. Part of that is the wiring on d1, about 47 fF on the extracted
core against the hand 30 fF, which leaves the hand C_d1 21 fF short at tt
and at ss_hot alike. The rest lies outside the pair. At ss_hot the same
check with the simulated figures still reads p_2 = 590 MHz against the
fitted 548 MHz (+8 %), where tt reads -2 %. C_E, which the hand leaves out
and whose value moves with the capacitor corner, is the first suspect, but
we have not traced it. The design is placed by the fitted figures.

Against the aims of this re-placement, on the extracted core at every corner
and at the kept crossing ss_cold_rlow (whole run, values below from it):

.. list-table::
   :header-rows: 1

   * - Aim
     - Worst figure
     - Reached
   * - zt_high at least 63 dBohm (1 dB inside)
     - 65.36 dBohm at ss_cold_rlow
     - yes
   * - bw_high at least 287.5 MHz (15 % inside)
     - 394 MHz at ss_hot
     - yes
   * - zt_step within 11.5 to 12.5 dB (0.5 dB inside)
     - 11.74 dB at ss_cold_rlow to 12.33 dB at ff_cold
     - yes
   * - high-range damping 0.7 to 0.9 at tt (fit)
     - 0.82
     - yes
   * - high-range damping at least 0.6 at every corner and crossing (fit)
     - 0.76 at ss_hot
     - yes
   * - T_0 at ss_cold held up (fit)
     - 4.93, against 5.93 at tt (first cut 2.80 and 3.95)
     - yes

Transimpedance
--------------

In asymptotic-gain form the transimpedance at amp_out is

.. math::

   Z_{t,amp} = Z_{t\infty} \frac{T}{1 + T} + \frac{Z_{t0}}{1 + T}, \qquad
   Z_{t\infty} = \left(1 + \frac{R_{F1}}{Z_E}\right) R_{eff}, \qquad
   Z_E = R_{E2} \parallel \frac{1}{s C_E}

The effective load R_eff is RL2 in parallel with RF2/(1 + 1/A_2), because d1
swings against amp_out by 1/A_2 and RF2 carries the sum. The direct term is
Z_t0 = R_eff g_m2 R_E2/(1 + g_m2 R_E2). The buffer passes
g_mf/(g_mf + g_mbf) R_T/(R_T + R_s + 1/(g_mf + g_mbf)) to the pin, with
R_T = 50 ohm and the series resistor R_s. The peaking capacitor puts a zero
at 1/(2 pi C_E (RF1 || RE2)) into Z_tinf. The input resistance is
(RF1 + RE2 || 1/gm2)/(1 + T_0).

Chosen values
-------------

Every resistor is one res_high_po unit, w = 1.41 um and l = 3.2 um, about
1015 ohm at tt, or a series and parallel count of it.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - M1
     - lvt, 20 x 5 um, L = 0.18 um
     - gm1 near 4 mS at 0.2 mA; the longer channel raises r_o1 and T_0
   * - RL1
     - 3 units in series and a 50 um header (L = 0.35 um)
     - sets R_d1 with r_o1 and RF2, so p_2 sits where the damping is near 0.8
   * - M2
     - lvt, 36 x 5 um, body on s2
     - 0.85 mA under 5 uA/um, Vgs2 low for stage-1 headroom at ss_cold
   * - RE2
     - 3 strings of 2 units, 677 ohm
     - I2 = Vgs1/RE2 near 0.85 mA and an RL2 drop near 0.45 V
   * - RL2
     - 2 units in parallel and a 140 um header
     - amp_out near 1.32 V at tt
   * - RF1
     - 6 units in series and a tail of 4 in parallel, 6.3 kohm
     - 67 dBohm at the pin; the tail centres the range step
   * - RF2
     - 16 units in series
     - light local feedback, so R_d1 stays near RL1 || r_o1
   * - low-range branch
     - 1 unit and the 15 um switch
     - range step near 12 dB, sized from the closed loop (R3)
   * - C_E
     - 2 MIM of 7 x 7 um, both switched in for the high range only
     - zero near 1.3 GHz, which lifts the high range with little overshoot
   * - lead capacitor
     - 1 MIM of 5.5 x 5.5 um across the branch unit
     - feedback zero in the low range only, damping from 0.5 to 0.6
   * - follower
     - lvt, 40 x 5 um, 4.7 mA
     - 1/(gm + gmb) near 17 ohm, can sink the load current at every corner
   * - R_s
     - 4 wide units in parallel, 25 ohm
     - pin impedance near 42 ohm, S22 under -13 dB at every corner

Hand figures beside simulation
------------------------------

At tt, with the operating point of the schematic (``signoff sim doc/hand.toml
operating_point --corner tt --schematic``) and the simulated figures of the
extracted core from the whole run and the loop fit:

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated (extracted, tt)
   * - T_0, high range
     - 4.72
     - 5.93 (fit of the loop bench)
   * - p1, high range
     - 68 MHz
     - 50 MHz (fit)
   * - p2, high range
     - 484 MHz (sum), 785 MHz (d1 alone)
     - 832 MHz (fit)
   * - natural frequency and damping, high range
     - 435 MHz, 0.63
     - 538 MHz, 0.82 (fit)
   * - Z_t at amp_out, 10 MHz
     - 4.26 kohm (72.6 dBohm)
     - 4.65 kohm (73.4 dBohm, amp_zt of signoff/tia_amp.toml)
   * - buffer gain into 50 ohm
     - 0.512
     - 0.482 (zt_high over amp_zt)
   * - Z_t at the pin, high range
     - 66.8 dBohm
     - 67.0 dBohm (ac bench)
   * - bandwidth, high range
     - 482 MHz from the hand poles, without C_E
     - 477 MHz with C_E (ac bench)
   * - range step
     - 12.7 dB (ideal ratio)
     - 12.21 dB (ac bench)
   * - overshoot, high range
     - 7.8 % (hand damping)
     - 0.56 % (step bench)

Crossings
---------

Each block's benches were run once outside CI at the crossings that the
specification's ranges allow: slow and cold at 1.71 V with res and cap low
(ss_cold_rlow), fast and hot at 1.71 V with res and cap high and with them
low, and slow and cold at 1.89 V with res and cap high. Every bench of
signoff/tia.toml was run, which covers the shortest bench of each block
(ac for tia_amp, dc and s22 for tia_buffer, startup for tia_bias).

The first cut (revision 1c11a10, schematic with wire-load estimates) missed
one row, zt_high at ss_cold_rlow:

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt_high (dBohm)
     - bw_high (MHz)
     - zt_step (dB)
     - s22 (dB)
     - wake (ns)
     - follower (%)
     - iref (uA)
     - burst errors
   * - ss_cold_rlow
     - 61.85 (missed)
     - 320
     - 11.37
     - -18.7
     - 5.8
     - 60.4
     - 33.5
     - 0
   * - ff_hot_1v71_rhigh
     - 64.67
     - 313
     - 12.01
     - -36.7
     - 8.2
     - 112.1
     - 39.1
     - 0
   * - ff_hot_1v71_rlow
     - 63.07
     - 361
     - 11.84
     - -18.6
     - 6.9
     - 101.7
     - 57.0
     - 0
   * - ss_cold_1v89_rhigh
     - 64.80
     - 384
     - 12.13
     - -23.8
     - 7.4
     - 96.3
     - 27.3
     - 0

These came from ``signoff sim`` of each bench at a configuration that
added the four crossings as corners, on the first cut. ss_cold_rlow is now
a [[corner]] of signoff/tia.toml, so every row holds there in each whole
run. The re-sized design at the other three, on the extracted core, misses
no row. Each crossing ran every bench with ``signoff sim`` through a
configuration in build/ that only includes doc/hand.toml (one a crossing, so
that the three could run side by side), with ``python3 -m tia.polefit`` on
the loop runs:

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt_high (dBohm)
     - bw_high (MHz)
     - zt_step (dB)
     - s22 (dB)
     - wake (ns)
     - follower (%)
     - iref (uA)
     - burst errors
     - damping, high
     - overshoot, low (%)
   * - ff_hot_1v71_rhigh
     - 67.64
     - 386
     - 12.16
     - -30.5
     - 7.7
     - 115.8
     - 39.0
     - 0
     - 0.84
     - 3.6
   * - ff_hot_1v71_rlow
     - 66.16
     - 459
     - 12.02
     - -17.6
     - 5.4
     - 103.7
     - 57.0
     - 0
     - 0.87
     - 5.4
   * - ss_cold_1v89_rhigh
     - 67.68
     - 507
     - 12.29
     - -22.7
     - 7.3
     - 94.9
     - 27.3
     - 0
     - 0.78
     - 3.3

Noise
-----

RF1 sets the floor: 4kT/RF1 over 250 MHz is 26 nA rms at the input. M1's
channel noise grows as e_n 2 pi f C_in toward the band edge, and the sink's
diode line adds its mirrored noise at the pin. The noise row reads
32.0 nA at tt and 36.1 nA (ff_hot) at worst on the extracted core
(whole run), far inside 200 nA. A lone res_high_po unit in .noise gives
4.102 nV/sqrt(Hz) against 4.103 for 4kTR at 27 C (run once outside CI on
the tt models), so the kit's poly resistors do make thermal noise in ngspice.

The shares below split the input-referred noise by block, from each device's
own output noise in .noise (``python3 doc/noise_shares.py``, on the
schematic, because extraction renumbers the devices). They add in power.
The plan's budget had RF1 near 32 nA, M1 near 15 nA, stage 2 and the
follower near 40 nA and the sink's line near 50 nA. RF1 takes 41 to 50 %
of the noise power, and the sink's line stays near 13 to 15 nA, far under
its budget line, because its diode runs at a tenth of the sink current.

.. list-table:: Input-referred noise to 250 MHz at tt (tt, 1.8 V, 27 C)
   :header-rows: 1

   * - Group
     - nA rms
     - Share of power (%)
   * - RF1
     - 22.4
     - 49.8
   * - M1
     - 10.1
     - 10.2
   * - stage 2 (M2, RL1, RL2, RE2, RF2, headers)
     - 13.7
     - 18.6
   * - follower and series resistor
     - 3.5
     - 1.2
   * - sink and its line (sink, diode, mirror and cascode)
     - 12.6
     - 15.9
   * - rest of tia_bias
     - 6.5
     - 4.2
   * - other (range switch and branch, clamp, photodiode, pins)
     - 1.1
     - 0.1
   * - Total
     - 31.7
     - 100.0

From ``signoff sim doc/noise_shares.toml noise_shares --corner tt --schematic`` on the schematic at commit 8b24b3b, through ``python3 doc/noise_shares.py``.

.. list-table:: Input-referred noise to 250 MHz at ss_hot (ss, 1.71 V, 85 C, res high, cap high)
   :header-rows: 1

   * - Group
     - nA rms
     - Share of power (%)
   * - RF1
     - 22.7
     - 44.2
   * - M1
     - 12.8
     - 14.0
   * - stage 2 (M2, RL1, RL2, RE2, RF2, headers)
     - 14.5
     - 18.0
   * - follower and series resistor
     - 3.9
     - 1.3
   * - sink and its line (sink, diode, mirror and cascode)
     - 14.3
     - 17.5
   * - rest of tia_bias
     - 7.4
     - 4.7
   * - other (range switch and branch, clamp, photodiode, pins)
     - 1.3
     - 0.1
   * - Total
     - 34.2
     - 100.0

From ``signoff sim doc/noise_shares.toml noise_shares --corner ss_hot --schematic`` on the schematic at commit 8b24b3b, through ``python3 doc/noise_shares.py``.

.. list-table:: Input-referred noise to 250 MHz at ss_cold (ss, 1.71 V, -40 C, res high, cap high)
   :header-rows: 1

   * - Group
     - nA rms
     - Share of power (%)
   * - RF1
     - 18.8
     - 41.1
   * - M1
     - 9.6
     - 10.8
   * - stage 2 (M2, RL1, RL2, RE2, RF2, headers)
     - 11.9
     - 16.6
   * - follower and series resistor
     - 3.1
     - 1.1
   * - sink and its line (sink, diode, mirror and cascode)
     - 14.7
     - 25.1
   * - rest of tia_bias
     - 6.7
     - 5.2
   * - other (range switch and branch, clamp, photodiode, pins)
     - 1.1
     - 0.1
   * - Total
     - 29.3
     - 100.0

From ``signoff sim doc/noise_shares.toml noise_shares --corner ss_cold --schematic`` on the schematic at commit 8b24b3b, through ``python3 doc/noise_shares.py``.

DC table
--------

.. code-block:: text

   =============================== === ==== === ======= === ============ ============ ================== ==============
   case                            in  d1   s2  amp_out out M1 Vds-Vdsat M2 Vds-Vdsat follower Vds-Vdsat sink Vds-Vdsat
   =============================== === ==== === ======= === ============ ============ ================== ==============
   tt, 0 uA, high                  572 1192 572 1323    571 1121         670          1095               329
   tt, 50 uA, high                 613 847  295 1560    688 763          1198         901                504
   tt, 200 uA, low                 600 976  414 1551    683 896          1069         908                497
   ss_hot, 0 uA, high              556 1184 556 1247    524 1107         593          1064               219
   ss_hot, 50 uA, high             608 782  241 1517    645 688          1201         842                410
   ss_hot, 200 uA, low             593 928  376 1509    641 839          1056         849                403
   ss_cold, 0 uA, high             621 1331 621 1200    479 1285         514          1195               242
   ss_cold, 50 uA, high            666 964  317 1462    600 908          1093         984                430
   ss_cold, 200 uA, low            653 1104 447 1452    595 1052         952          992                422
   ff_hot, 0 uA, high              530 1068 530 1438    670 963          814          1006               417
   ff_hot, 50 uA, high             569 755  288 1646    778 636          1278         835                573
   ff_hot, 200 uA, low             557 866  390 1640    775 752          1170         840                569
   ff_cold, 0 uA, high             591 1207 591 1397    626 1145         742          1132               452
   ff_cold, 50 uA, high            624 918  356 1597    734 847          1186         968                606
   ff_cold, 200 uA, low            613 1028 458 1588    729 960          1075         975                599
   ss_cold_rlow, 0 uA, high        627 1352 627 1180    449 1305         481          1220               186
   ss_cold_rlow, 50 uA, high       665 1081 402 1381    549 1025         919          1058               330
   ss_cold_rlow, 200 uA, low       655 1179 494 1378    547 1126         822          1061               327
   ff_hot_1v71_rhigh, 0 uA, high   504 1030 504 1289    599 938          698          950                358
   ff_hot_1v71_rhigh, 50 uA, high  559 607  187 1557    724 498          1303         729                556
   ff_hot_1v71_rhigh, 200 uA, low  542 759  324 1549    720 655          1156         736                549
   ff_hot_1v71_rlow, 0 uA, high    515 1061 515 1270    579 963          661          973                290
   ff_hot_1v71_rlow, 50 uA, high   558 752  277 1477    684 639          1121         804                442
   ff_hot_1v71_rlow, 200 uA, low   545 859  376 1473    682 751          1018         807                439
   ss_cold_1v89_rhigh, 0 uA, high  638 1342 638 1370    559 1292         666          1233               362
   ss_cold_1v89_rhigh, 50 uA, high 676 968  326 1633    685 908          1254         1017               559
   ss_cold_1v89_rhigh, 200 uA, low 664 1112 461 1620    679 1056         1105         1027               549
   =============================== === ==== === ======= === ============ ============ ================== ==============

.. code-block:: text

   ============================ ===== ====== ======= ====== ====== ====== ====== ====== ======
   device at 0 uA               Id mA gm mS  gmbs mS gds mS Cgg fF Cgs fF Cgd fF Cgb fF Cdb fF
   ============================ ===== ====== ======= ====== ====== ====== ====== ====== ======
   tt, M1                       0.199 4.075  0.627   0.160  127.8  82.6   23.4   21.8   20.5
   tt, M2                       0.845 15.923 1.969   0.917  207.2  132.7  42.2   32.3   42.7
   tt, follower                 4.755 56.770 3.762   3.517  236.9  160.6  44.3   31.9   35.2
   ss_hot, M1                   0.146 2.631  0.421   0.082  123.7  79.8   23.0   20.8   23.8
   ss_hot, M2                   0.711 11.919 1.600   0.610  203.4  130.6  41.5   31.3   50.9
   ss_hot, follower             3.193 39.460 3.306   2.068  230.6  155.6  43.8   31.2   41.6
   ss_cold, M1                  0.101 2.667  0.430   0.081  124.5  80.0   22.9   21.6   22.3
   ss_cold, M2                  0.833 18.422 2.646   0.950  208.8  135.7  41.8   31.2   51.6
   ss_cold, follower            2.427 42.137 3.734   2.183  233.5  157.4  43.7   32.4   40.6
   ff_hot, M1                   0.316 5.334  0.767   0.271  131.2  85.2   23.7   22.3   18.0
   ff_hot, M2                   0.884 14.631 1.449   0.961  207.2  131.2  42.4   33.6   34.2
   ff_hot, follower             7.227 66.155 2.954   5.004  240.0  163.1  44.9   32.0   29.1
   ff_cold, M1                  0.268 6.484  0.974   0.337  132.6  86.1   23.5   23.0   16.8
   ff_cold, M2                  1.034 21.956 2.530   1.440  212.9  137.2  42.7   33.1   34.4
   ff_cold, follower            6.655 78.922 3.825   5.768  244.4  167.4  44.6   32.4   28.5
   ss_cold_rlow, M1             0.120 3.133  0.502   0.094  125.2  80.8   22.9   21.4   22.2
   ss_cold_rlow, M2             1.114 23.101 3.309   1.202  210.5  137.8  41.8   30.9   52.2
   ss_cold_rlow, follower       3.159 49.680 4.505   2.562  235.3  159.4  43.6   32.4   40.6
   ff_hot_1v71_rhigh, M1        0.196 3.456  0.509   0.179  129.5  83.1   23.7   22.6   18.2
   ff_hot_1v71_rhigh, M2        0.635 10.933 1.116   0.728  205.6  129.0  42.9   33.7   35.7
   ff_hot_1v71_rhigh, follower  4.263 49.631 2.562   3.644  236.3  158.2  45.4   32.7   30.3
   ff_hot_1v71_rlow, M1         0.242 4.197  0.612   0.215  130.2  84.1   23.7   22.5   18.1
   ff_hot_1v71_rlow, M2         0.859 14.233 1.436   0.957  207.6  131.3  43.0   33.3   36.2
   ff_hot_1v71_rlow, follower   5.170 55.472 2.905   4.068  238.0  160.0  45.3   32.7   30.3
   ss_cold_1v89_rhigh, M1       0.159 4.026  0.641   0.121  126.3  82.2   22.9   21.2   22.2
   ss_cold_1v89_rhigh, M2       0.856 18.836 2.680   0.947  208.3  135.5  41.4   31.4   48.5
   ss_cold_1v89_rhigh, follower 4.352 59.790 4.616   3.178  236.9  162.0  43.4   31.5   39.0
   ============================ ===== ====== ======= ====== ====== ====== ====== ====== ======

.. code-block:: text

   ================== ===================================== ======== ===== ===== =========== ======= =========
   corner             conditions                            unit ohm M1 mA M2 mA follower mA sink mA supply mA
   ================== ===================================== ======== ===== ===== =========== ======= =========
   tt                 tt, 1.8 V, 27 C                       1014.9   0.199 0.845 4.755       4.726   6.511
   ss_hot             ss, 1.71 V, 85 C, res high, cap high  1173.8   0.146 0.711 3.193       4.108   4.674
   ss_cold            ss, 1.71 V, -40 C, res high, cap high 1118.1   0.101 0.833 2.427       4.240   3.950
   ff_hot             ff, 1.89 V, 85 C, res low, cap low    899.6    0.316 0.884 7.227       5.236   9.268
   ff_cold            ff, 1.89 V, -40 C, res low, cap low   857.2    0.268 1.034 6.655       5.532   8.777
   ss_cold_rlow       ss, 1.71 V, -40 C, res low, cap low   844.3    0.120 1.114 3.159       5.587   5.181
   ff_hot_1v71_rhigh  ff, 1.71 V, 85 C, res high, cap high  1191.8   0.196 0.635 4.263       3.691   5.672
   ff_hot_1v71_rlow   ff, 1.71 V, 85 C, res low, cap low    899.6    0.242 0.859 5.170       4.994   7.072
   ss_cold_1v89_rhigh ss, 1.89 V, -40 C, res high, cap high 1118.1   0.159 0.856 4.352       4.574   6.012
   ================== ===================================== ======== ===== ===== =========== ======= =========

From ``signoff sim doc/hand.toml operating_point --corner C --schematic`` for every corner C above, on the schematic at commit 8b24b3b, through ``python3 doc/dc_table.py``. Levels are the mean of the last 30 ns of a 300 ns transient, in mV. The unit is a lone res_high_po (w = 1.41 um, l = 3.2 um) at 0.5 V.

The smallest saturation margin in the 27 cases is that of the sink, 186 mV (ss_cold_rlow, 0 uA, high), above the 100 mV asked of M2 and the sink and the 50 mV asked of the rest.

Output level and follower share
-------------------------------

vterm is fixed at 0.570 V, the pin level at tt. The figures are from the dc
bench of the whole run on the extracted core. The load current is
(vterm - out)/50 ohm, into the pin when positive.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin minus vterm
     - Sink current
     - Load current into the pin
     - Follower share
   * - tt
     - +1.4 mV
     - 4.73 mA
     - -0.03 mA
     - 101 %
   * - ss_hot
     - -46.2 mV
     - 4.11 mA
     - +0.92 mA
     - 77 %
   * - ss_cold
     - -91.1 mV
     - 4.24 mA
     - +1.82 mA
     - 57 %
   * - ff_hot
     - +100.1 mV
     - 5.24 mA
     - -2.00 mA
     - 138 %
   * - ff_cold
     - +56.8 mV
     - 5.53 mA
     - -1.14 mA
     - 121 %
   * - ss_cold_rlow
     - -121.9 mV
     - 5.59 mA
     - +2.44 mA
     - 56 %

The share stays above the 50 % row everywhere, but under the plan's 60 %
at ss_cold and ss_cold_rlow (design notes, "Follower share thin at the slow
crossings").

Range threshold
---------------

The automatic mode compares amp_out with two levels above its dark level.
With no light, M2 carries I2 = Vgs1/RE2 and amp_out sits D = I2 RL2 below
its header. RE2 is two thirds of a resistor unit and RL2 half a unit, so
D = 0.75 Vgs1 (0.43 V at tt), whatever the unit's value.

The detector builds the same drop in a replica. A copy of M2 at M2's current
density has its source held at a copy of Vgs1 and twelve RE2-kind units
below it, so it carries I_r = Vgs1/(12 R_u), and it hangs a string of
RL2-kind units from a copy of the header at the header's current density.
Nine units of the string then drop 9 I_r R_u = 0.75 Vgs1 = D, so the ninth
unit from the top sits at amp_out's dark level at every corner. A tap n
units above that point stands n Vgs1/12 above the dark level. The over level
is tapped at n = 4 and the light level at n = 1.75 (the last step is a
quarter unit, four units in parallel).

In the high range amp_out rises by G per amp of photocurrent (4.74 mV/uA at
tt), so each comparator trips at

.. math::

   I_{trip} = \frac{n}{12} \frac{V_{gs1}}{G}

which gives 40 uA for over and 18 uA for light at tt. Vgs1 follows the
process and the temperature, and G follows the resistor spread and the loop
gain, so the trip points move with Vgs1/G. The 1 dB compression current of
the high range scales with D/G = 0.75 Vgs1/G, so the ratio of the over trip
point to it stays near (4/12)/0.75 times the share of D that the high range
uses linearly, between 0.32 and 0.42 over the corners.

The table sets the formula, with Vgs1 and G read from the same DC sweep at
each corner (the input level and amp_out's slope with no light), beside the
trip points of that sweep.

.. list-table:: Trip points by hand and from the trip bench, high range
   :header-rows: 1

   * - Corner
     - Vgs1 (V)
     - amp_out gain (mV/uA)
     - over hand (uA)
     - over sim (uA)
     - light hand (uA)
     - light sim (uA)
   * - tt (tt, 1.8 V, 27 C)
     - 0.572
     - 4.66
     - 40.9
     - 40.7
     - 17.9
     - 19.2
   * - ss_hot (ss, 1.71 V, 85 C, res high, cap high)
     - 0.558
     - 5.27
     - 35.3
     - 33.8
     - 15.4
     - 15.8
   * - ss_cold (ss, 1.71 V, -40 C, res high, cap high)
     - 0.622
     - 5.04
     - 41.1
     - 37.8
     - 18.0
     - 16.3
   * - ff_hot (ff, 1.89 V, 85 C, res low, cap low)
     - 0.529
     - 4.13
     - 42.7
     - 45.2
     - 18.7
     - 22.7
   * - ff_cold (ff, 1.89 V, -40 C, res low, cap low)
     - 0.589
     - 3.97
     - 49.4
     - 50.3
     - 21.6
     - 23.7
   * - ss_cold_rlow (ss, 1.71 V, -40 C, res low, cap low)
     - 0.628
     - 3.88
     - 54.0
     - 47.2
     - 23.6
     - 20.7

From these runs at commit 744a48f (with uncommitted changes to the documents only), with tia_amp extracted:

* ``signoff sim signoff/tia.toml trip --corner tt --samples 0``
* ``signoff sim signoff/tia.toml trip --corner ss_hot --samples 0``
* ``signoff sim signoff/tia.toml trip --corner ss_cold --samples 0``
* ``signoff sim signoff/tia.toml trip --corner ff_hot --samples 0``
* ``signoff sim signoff/tia.toml trip --corner ff_cold --samples 0``
* ``signoff sim signoff/tia.toml trip --corner ss_cold_rlow --samples 0``

At tt the hand figures lie within 0.2 uA of the over point and 1.3 uA of the
light point. Over the corners the hand over point reads from 14 % high
(ss_cold_rlow) to 6 % low (ff_hot), and the light point from 14 % high to
18 % low at the same two corners, so a term that follows the corner is
missing from the formula. We have not traced it. Two candidates are known
by construction. The comparators are not balanced: each second stage sinks
1.5 times the current its PMOS carries at balance, which speeds a 20 mV
decision but makes the first stage trip about 9 mV below balance, and that
offset, about 2 uA at the input at tt, moves with the devices' corner. And
the replica's Vgs1 copy runs one M1 finger at about 9 uA rather than at M1's
own current, so its Vgs follows Vgs1 only as far as the two densities allow.
Every trip point stays inside its window at every corner and in every
mismatch sample, the light point's lowest sample being the nearest to its
limit (datasheet, "Automatic range decision").
