Burst-mode photodiode TIA: datasheet
====================================

The IP turns the current of an off-chip photodiode into a voltage on a
DC-coupled 50 ohm pin, for the receiver of a burst-mode optical link in
SKY130. It gives 67 dBohm and 450 MHz at the typical corner in its high
range, has a low range 12 dB lower for strong bursts, and powers down between
bursts to 0.13 uA at ff_hot and at most 1.24 uA over the corners (ss_hot),
waking in about 10 ns. It draws 6.5 mA from a single 1.71 to 1.89 V supply
and uses only 1.8 V transistors, res_high_po resistors and MIM capacitors.
The range is set by a pin or, in the automatic mode, picked by the IP itself
from each burst's preamble.

The amplifier is a CMOS Kukielka multiple-feedback stage. A common-source
input stage (M1) drives a second stage (M2) that has local shunt feedback
(RF2) and series feedback (RE2). The global shunt-series loop returns M2's
source current through RF1 to the input, so the transimpedance is set by
RF1 over RE2 times the output resistance, and the input impedance is low.
Two MIM capacitors across RE2 are switched in with the high range and place
the two closed-loop poles for a flat response. In the low range an NMOS
switch puts one resistor unit across RF1, and a small lead capacitor keeps
that range well damped. An NMOS follower with a 25 ohm series resistor drives
the pin, and its sink mirrors a beta-multiplier bias with start-up. The
power_down pin opens the amplifier's PMOS headers, turns the bias off and
clamps the follower's gate. A PMOS clamp on the input keeps it under 1.95 V
when a strong burst meets the high range.

In the automatic mode two comparators watch amp_out against levels that
track its dark level, and a small controller in SystemVerilog picks the low
range when the preamble's peak passes the threshold, then holds the range
until the next power-down. With auto_range low the IP is the manual part,
and every row of the specification is measured that way.

All figures below are from simulation in ngspice with the kit's models.
The IP is one drawn macro of the analog blocks (the amplifier core, buffer,
bias, clamp and detector) and the controller's routed standard cells. The
electrical tables come from the macro's extraction (capacitance only)
wherever a bench instantiates the whole IP, and from the blocks' own
extractions, loaded with the macro's wiring, where a bench needs a break or
a probe inside; the README names the view of every row. Sections from
earlier runs say where they still come from the blocks alone or the
schematics. Each table names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - Photodiode anode, through its bond wire. Photocurrent flows into the
       pin. The DC level is about 0.57 V at tt.
   * - out
     - output
     - 50 ohm pin, DC-coupled to a termination at vterm.
   * - range_low
     - input, 1.8 V CMOS
     - High selects the low range (12 dB less transimpedance) in the manual
       mode.
   * - power_down
     - input, 1.8 V CMOS
     - High removes the supply current and clears the automatic decision.
       Low wakes the IP.
   * - auto_range
     - input, 1.8 V CMOS
     - High selects the automatic range decision. Change it only while
       power_down is high.
   * - clk
     - input, 1.8 V CMOS
     - Controller clock, 100 to 200 MHz. Needed in the automatic mode only,
       from power-down release until the range is locked.
   * - range_state
     - output, 1.8 V CMOS
     - The range in use, high for the low range. Up to 50 fF of load.
   * - vdd
     - supply
     - 1.71 to 1.89 V.
   * - vss
     - supply
     - Ground, and the substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Load: termination resistance to vterm, with 200 fF
     -
     - 50
     -
     - ohm
   * - Termination voltage vterm (the pin level at tt)
     -
     - 0.570
     -
     - V
   * - Photodiode: junction capacitance behind 20 ohm and a 1 nH bond wire
     -
     - 100
     -
     - fF
   * - Peak photocurrent, high range (overload limit below)
     - 0
     - 20
     -
     - uA
   * - Peak photocurrent, low range (overload limit below)
     - 0
     - 200
     -
     - uA

The corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.71 V, 85 C and
-40 C, resistors and capacitors high), ff_hot and ff_cold (1.89 V, 85 C and
-40 C, resistors and capacitors low), and the crossing ss_cold_rlow (ss,
1.71 V, -40 C, resistors and capacitors low), which is kept as a corner
because it is where the transimpedance is lowest. Mismatch runs take 30
fixed-seed samples at tt.

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows, as held by
``signoff run signoff/tia.toml``. The table is generated by
``python3 doc/datasheet_table.py --run NAME --update doc/datasheet.rst``
from the run's spec/values.csv and netlists.

.. begin table generated by doc/datasheet_table.py

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Worst at
     - Over
     - Status
   * - function_typical
     - bits wrong in a 400 Mb/s burst after power-down release, both ranges
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 1 corner
     - met
   * - function
     - bits wrong in a 400 Mb/s burst after power-down release, both ranges
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - zt_high
     - high-range transimpedance at 10 MHz into the terminated load
     - >= 62
     - 65.38
     - 67
     - 67.03
     - dBohm
     - ss_cold_rlow
     - 6 corners
     - met
   * - bw_high
     - high-range -3 dB bandwidth with the photodiode model
     - >= 250
     - 374.3
     - 449.5
     - 516.2
     - MHz
     - ss_hot
     - 6 corners
     - met
   * - bw_low
     - low-range -3 dB bandwidth with the photodiode model
     - >= 500
     - 886.7
     - 1119
     - 1378
     - MHz
     - ss_hot
     - 6 corners
     - met
   * - zt_step
     - high-range minus low-range transimpedance at 10 MHz
     - >= 11 and <= 13
     - 11.76
     - 12.21
     - 12.32
     - dB
     - ff_cold
     - 6 corners
     - met
   * - zt_step_mismatch
     - range step under fixed-seed mismatch
     - >= 11 and <= 13
     - 12.1
     - 12.2
     - 12.33
     - dB
     - tt sample 9
     - 30 mismatch samples
     - met
   * - noise
     - input-referred noise current, high range, integrated to 250 MHz from .noise
     - <= 200
     - 29.42
     - 31.93
     - 35.99
     - nA
     - ff_hot
     - 6 corners
     - met
   * - s22_high
     - worst output reflection up to 250 MHz, high range
     - <= -10
     - -39.88
     - -20.32
     - -13.99
     - dB
     - ff_cold
     - 6 corners
     - met
   * - s22_low
     - worst output reflection up to 250 MHz, low range
     - <= -10
     - -39.06
     - -20.32
     - -13.99
     - dB
     - ff_cold
     - 6 corners
     - met
   * - wake
     - power-down release to the buffer pin staying within 2 mV of its settled level, 50 uA present, high range
     - <= 100
     - 7.311
     - 9.022
     - 9.664
     - ns
     - ss_cold
     - 6 corners
     - met
   * - supply
     - current drawn from VDD, active, high range, no photocurrent
     - <= 8
     - 6.505
     - 6.505
     - 6.505
     - mA
     - tt
     - 1 corner
     - met
   * - follower_bias
     - follower drain current as a share of its sink current, with the terminated load
     - >= 50
     - 56.72
     - 100.6
     - 138.3
     - %
     - ss_cold_rlow
     - 6 corners
     - met
   * - follower_bias_mismatch
     - follower drain current as a share of its sink current, under mismatch
     - >= 50
     - 98.88
     - 100.5
     - 103.1
     - %
     - tt sample 23
     - 30 mismatch samples
     - met
   * - out_level
     - buffer pin minus termination voltage before trim, reported
     - reported
     - -121.5
     - 1.48
     - 99.68
     - mV
     - ss_cold_rlow, ff_hot
     - 6 corners
     - reported
   * - out_level_mismatch
     - buffer pin minus termination voltage before trim under mismatch, reported
     - reported
     - -5.759
     - 1.065
     - 7.888
     - mV
     - tt, 3sigma of 30 samples, tt, 3sigma of 30 samples
     - 30 mismatch samples, 3sigma
     - reported
   * - stability_high
     - phase margin of the global loop, high range
     - >= 45
     - 81.96
     - 82.36
     - 85.17
     - deg
     - ss_hot
     - 6 corners
     - met
   * - stability_low
     - phase margin of the global loop, low range
     - >= 45
     - 69.2
     - 69.38
     - 71.79
     - deg
     - ss_cold_rlow
     - 6 corners
     - met
   * - startup
     - bias reference current after slow and fast supply ramps and after power-down release, the lowest
     - >= 10
     - 23.72
     - 40.12
     - 62.69
     - uA
     - ss_cold
     - 6 corners
     - met
   * - model_agreement
     - two-pole model's high-range bandwidth against the transistors' at the same corner
     - <= 10
     - 0.172
     - 0.2521
     - 1.295
     - %
     - ss_hot
     - 6 corners
     - met
   * - logic_failures
     - failed checks of the range controller's self-checking testbench, its reset test on unknown outputs included
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - setup_slack
     - worst setup slack of the routed range controller, slow and fast corners, 5 % derate, 200 MHz
     - >= 0
     - 0.5015
     - 0.5015
     - 0.5015
     - ns
     - tt
     - 6 corners
     - met
   * - hold_slack
     - worst hold slack of the routed range controller, slow and fast corners, 5 % derate
     - >= 0
     - 0.207
     - 0.207
     - 0.207
     - ns
     - tt
     - 6 corners
     - met
   * - flow_drc
     - violations left in the routed range controller
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - overshoot_high
     - step overshoot, high range
     - <= 10
     - 0.0006263
     - 0.4672
     - 1.916
     - %
     - ss_hot
     - 6 corners
     - stretch, met
   * - overshoot_low
     - step overshoot, low range
     - <= 10
     - 0.4226
     - 2.387
     - 4.585
     - %
     - ss_cold_rlow
     - 6 corners
     - stretch, met
   * - powerdown
     - current drawn from VDD in power-down
     - <= 2
     - 0.1305
     - 0.1305
     - 0.1305
     - uA
     - ff_hot
     - 1 corner
     - stretch, met
   * - m2_headroom
     - amp_out minus s2 with no photocurrent: M2 keeps 100 mV above its Vdsat
     - >= 300
     - 552.9
     - 751.6
     - 907.9
     - mV
     - ss_cold_rlow
     - 6 corners
     - met
   * - pin_level
     - buffer pin with no photocurrent: the sink keeps 100 mV above its Vdsat
     - >= 300
     - 448.5
     - 571.5
     - 669.7
     - mV
     - ss_cold_rlow
     - 6 corners
     - met
   * - sink_current
     - sink current with no photocurrent; a dead bias reads near zero
     - >= 3
     - 4.128
     - 4.72
     - 5.616
     - mA
     - ss_hot
     - 6 corners
     - met
   * - sink_settle
     - power-down release until the sink stays within 2 % of its final current
     - <= 60
     - 8.289
     - 10.16
     - 11.73
     - ns
     - ss_hot
     - 6 corners
     - met
   * - trip_level
     - photocurrent at which the over comparator trips, manual high range, DC sweep
     - >= 25 and <= 60
     - 33.75
     - 40.75
     - 50.75
     - uA
     - ss_hot
     - 6 corners
     - met
   * - trip_level_mismatch
     - over trip point under fixed-seed mismatch
     - >= 25 and <= 60
     - 32.76
     - 40.82
     - 45.75
     - uA
     - tt sample 7
     - 30 mismatch samples
     - met
   * - light_level
     - photocurrent at which the light comparator trips, manual high range, DC sweep
     - >= 10 and <= 30
     - 15.74
     - 19.24
     - 24.25
     - uA
     - ss_hot
     - 6 corners
     - met
   * - light_level_mismatch
     - light trip point under fixed-seed mismatch
     - >= 10 and <= 30
     - 15.25
     - 18.75
     - 22.25
     - uA
     - tt sample 12
     - 30 mismatch samples
     - met
   * - trip_order
     - over trip point minus light trip point: light always trips first
     - >= 0
     - 18.01
     - 21.51
     - 26.99
     - uA
     - ss_hot
     - 6 corners
     - met
   * - trip_order_mismatch
     - over minus light trip point under fixed-seed mismatch
     - >= 0
     - 16.47
     - 22.06
     - 28.51
     - uA
     - tt sample 7
     - 30 mismatch samples
     - met
   * - trip_linear
     - over trip point as a share of the high range's 1 dB compression current
     - <= 0.8
     - 0.3245
     - 0.3917
     - 0.4218
     -
     - ff_hot
     - 6 corners
     - met
   * - low_range_linear
     - 1 dB compression current of the pin, manual low range, input clamp present
     - >= 300
     - 368.6
     - 427.1
     - 567.6
     - uA
     - ss_hot
     - 6 corners
     - met
   * - clamp_high
     - input voltage with 1 mA held in the manual high range
     - <= 1.95
     - 1.709
     - 1.786
     - 1.85
     - V
     - ss_cold
     - 6 corners
     - met
   * - clamp_low
     - input voltage with 1 mA held in the manual low range
     - <= 1.95
     - 1.249
     - 1.361
     - 1.482
     - V
     - ss_cold
     - 6 corners
     - met
   * - clamp_leak
     - current taken by the input clamp at the high range's 1 dB compression current
     - <= 1
     - 0.0001033
     - 0.004878
     - 0.06867
     - uA
     - ss_hot
     - 6 corners
     - met
   * - auto_errors
     - payload bits wrong over five automatic bursts of 2 to 1000 uA, clock at 100 MHz
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - auto_errors_fast
     - payload bits wrong over four automatic bursts of 20 to 1000 uA, clock at 200 MHz
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - auto_range
     - bursts that end in the wrong range or change range in the payload, clock at 100 MHz
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - auto_range_fast
     - bursts that end in the wrong range or change range in the payload, clock at 200 MHz
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - auto_input
     - highest input voltage over the automatic bursts, 1 mA included, clock at 100 MHz
     - <= 1.95
     - 1.71
     - 1.787
     - 1.851
     - V
     - ss_cold
     - 6 corners
     - met
   * - auto_input_fast
     - highest input voltage over the automatic bursts, 1 mA included, clock at 200 MHz
     - <= 1.95
     - 1.71
     - 1.787
     - 1.851
     - V
     - ss_cold
     - 6 corners
     - met
   * - detector_supply
     - detector's supply current while enabled, from the dark supply current before light and after the lock
     - <= 0.3
     - 0.1843
     - 0.2407
     - 0.2968
     - mA
     - ff_cold
     - 6 corners
     - met
   * - steps_aborted
     - transient runs that stop, out of PRBS7 bursts at 2, 5, 10 and 20 ps maximum step and a manual range change at 5 ps
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - steps_errors
     - bit errors over those runs, the two bits around the range change left out
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - flow_synth_failures
     - failed checks of the controller's testbench on the synthesised netlist with the kit's cell models
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - flow_routed_failures
     - failed checks of the controller's testbench on the routed netlist, clock tree and repair buffers included
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - flow_netlist_current
     - cells/tia_range_ctrl.spice differs from the routed netlist that the flow writes now (make ctrl-netlist)
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - flow_limits
     - max slew and capacitance violations of the routed controller at the slow, fast and hot Liberty corners, range_sel and range_state within 200 ps included
     - <= 0
     - 0
     - 0
     - 0
     -
     - tt
     - 6 corners
     - met
   * - flow_current
     - controller's supply current at 200 MHz while deciding, from the flow's power report at the hot fast Liberty corner (100 C, 1.95 V)
     - <= 50
     - 15.24
     - 15.24
     - 15.24
     - uA
     - tt
     - 6 corners
     - met

Figures from the whole run ``make check`` of .ci/run on a clean clone of commit 6d2c6e7, with tia, tia_amp, tia_bias, tia_buffer, tia_clamp, tia_range_detect extracted (with tia_range_ctrl, tia_range_switch drawn inside). Min and max are over the corners and
the kept crossing (or the mismatch samples where the row says so), and Typ is
the tt figure (the mean of the samples for a mismatch row).

.. end of generated table

Automatic range decision
------------------------

With auto_range high the IP wakes from every power-down in the high range
and picks the range from the burst's own preamble. Two comparators in
tia_range_detect compare amp_out with two levels taken from a scaled replica
of the second stage, so the levels follow the dark level of amp_out over
supply, temperature and the resistor spread. The light level sits near 20 uA
of photocurrent and the over level near 40 uA at tt, both in the high range.
The controller (logic/tia_range_ctrl.sv) ignores both for a blanking time
after release, waits for light however late it comes, and then holds a
window of six clocks open. If over is high at any moment in the window, even
for a single bit between clock edges, range_sel goes to the low range at
once. At the end of the window the range is locked until the next
power-down, the comparators are switched off and the controller's clock is
stopped. When the preamble trips light, neither moves during the payload.

Light is a DC threshold. For a burst whose peak is near or under the light
trip, a 2.5 ns bit of the 1010 preamble may not reach it, and the burst may
trip light only on the payload's runs of ones, or never. The clock and the
comparators then run on into the payload, or through it, and the range
stays high, because over trips at least 16 uA above light (trip points
below).

The decision window is the one time the controller switches next to a
burst whose preamble trips light: its clock runs from release until the
lock, six clocks after light, while the preamble comes in, and is held
still for the whole payload. Coupling through the substrate from those
edges into the input is not simulated, because the extraction holds
capacitance only. The macro's layout is its
mitigation: the controller sits in the corner farthest from the input,
about 100 um from M1 and 120 um from the in pin, inside a ring of substrate taps tied to
vss, with its own supply straps to the rings.

A burst must keep to this format, which is what the automatic benches run:

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - Power-up
     - power_down high for at least 40 ns after vdd is up, before the first
       automatic burst. The controller has no power-on reset, and its flops
       and latches are cleared only while power_down is high or auto_range
       is low.
   * - Power-down between bursts
     - At least 40 ns with power_down high. It clears the decision.
   * - auto_range
     - Changed only while power_down is high.
   * - Clock
     - 100 to 200 MHz at clk, running from power-down release until the
       lock, which for a burst near or under the light trip comes in the
       payload or never. It may run on in power-down and in the manual
       mode, where the clock receiver is gated off.
   * - Preamble
     - 64 bits of 1010 at 400 Mb/s (160 ns), from the first light. Light may
       come at release or any time later.
   * - Payload
     - After the preamble. The range does not change in it.
   * - range_state
     - Shows the range in use. It is final once the window has closed:
       120 ns after release at 100 MHz (60 ns at 200 MHz) when the preamble
       trips light at release, and within 70 ns of light (35 ns) when it
       trips light later. A burst near or under the light trip stays in the
       high range.

Decision timing, counted in clock edges after power-down release from the
light comparator's output, from the controller's source and its testbench,
where light is an ideal stimulus:

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edges
     - 100 MHz
     - 200 MHz
   * - Light accepted from
     - 5th edge after release
     - 40 to 50 ns
     - 20 to 25 ns
   * - Window opens, light present at release
     - 6th edge
     - 50 to 60 ns
     - 25 to 30 ns
   * - Window opens, light at time L after the blanking
     - next edge after L
     - within 10 ns of L
     - within 5 ns of L
   * - Range locked, detector off, clock stopped
     - 6 edges after the window opens
     - window + 60 ns
     - window + 30 ns

Over is caught by a latch while the window is open, and range_sel follows
within the comparator's delay (0.8 to 1.1 ns on plain transient runs of the
detector while sizing it) and the buffers. When the preamble trips light at
release, the lock comes 110 to 120 ns after release at 100 MHz, so the low
range has at least 40 ns to settle before the payload.

The trip points below come from the threshold bench, a DC sweep of the
photocurrent to 120 uA in 0.5 uA steps in the manual high range with the
detector enabled; the trip bench gives the 1 dB compression of each range
and the clamp's hold at 1 mA.
The highest input voltage and the detector's current come from the
automatic benches: auto_burst runs ten bursts at 100 MHz (2, 20, 80, 300 and
1000 uA peak, light at release and 100 ns later) and auto_burst_fast five at
200 MHz (20, 50, 80 and 1000 uA with light 100 ns after release, and 1000 uA
at release). Every burst of both benches has no payload error at every
corner, the 2 and 20 uA bursts stay in the high range, the bursts of 80 uA
and more end in the low range, and none changes range in its payload. The
detector's current is the dark supply current while it waits for light less
the dark supply current after the lock.

.. begin automatic-mode table generated by doc/datasheet_table.py

.. list-table::
   :header-rows: 1

   * - Corner
     - over trip (uA)
     - light trip (uA)
     - trip / i1db high
     - i1db low (uA)
     - in at 1 mA, high (V)
     - in at 1 mA, low (V)
     - in, highest, 100 / 200 MHz bursts (V)
     - detector enabled (mA)
   * - tt
     - 40.75
     - 19.24
     - 0.3917
     - 427.1
     - 1.786
     - 1.361
     - 1.787 / 1.787
     - 0.2407
   * - ss_hot
     - 33.75
     - 15.74
     - 0.3684
     - 368.6
     - 1.799
     - 1.423
     - 1.8 / 1.8
     - 0.1843
   * - ss_cold
     - 37.75
     - 16.25
     - 0.3487
     - 432.1
     - 1.85
     - 1.482
     - 1.851 / 1.851
     - 0.1984
   * - ff_hot
     - 45.67
     - 23.23
     - 0.4218
     - 443.6
     - 1.709
     - 1.249
     - 1.71 / 1.71
     - 0.2828
   * - ff_cold
     - 50.75
     - 24.25
     - 0.4074
     - 519.3
     - 1.771
     - 1.28
     - 1.771 / 1.771
     - 0.2968
   * - ss_cold_rlow
     - 47.24
     - 20.25
     - 0.3245
     - 567.6
     - 1.811
     - 1.314
     - 1.812 / 1.812
     - 0.2753

Under 30 fixed-seed mismatch samples at tt the trip points span over 32.76 to 45.75 uA and light 15.25 to 22.25 uA, and over trips at least 16.47 uA above light in every sample. Figures from the whole run ``make check`` of .ci/run on a clean clone of commit 6d2c6e7, with tia, tia_amp, tia_bias, tia_buffer, tia_clamp, tia_range_detect extracted (with tia_range_ctrl, tia_range_switch drawn inside).

.. end of generated automatic-mode table

.. figure:: burst.png
   :alt: One automatic burst

   A 300 uA burst with light at release, at tt and 100 MHz (auto_burst
   bench): the input, amp_out, range_state and the pin. In the high range
   the preamble drives amp_out into compression and the input swings to
   1.3 V. Over is caught as the window opens, 59 ns after release, and the
   low range then carries the preamble linearly, 100 ns before the payload.

Supply current of the automatic mode
------------------------------------

While the detector is enabled the IP draws the detector's current on top of
the manual figure. After the lock, and in the manual mode, the detector is
off. The controller is in every figure below as its routed transistors in
the macro's extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Automatic, waiting for light (mA)
     - Power-down, automatic mode, clock running at the pin (uA)
   * - tt
     - 6.78
     - 0.0036
   * - ss_hot
     - 4.93
     - 1.24
   * - ss_cold
     - 4.22
     - 0.107
   * - ff_hot
     - 9.54
     - 0.134
   * - ff_cold
     - 9.05
     - 0.0034
   * - ss_cold_rlow
     - 5.51
     - 0.107

From ``signoff sim doc/datasheet.toml auto_supply`` (benches/auto_supply.sp:
dark, clock at 100 MHz, waiting for light from 20 ns on, or held in
power-down) at commit dcea7f9, on the macro's extraction. The waiting figure
holds the controller while it decides (its clock running, the detector
enabled); less the manual supply row (6.505 mA at tt) it is 0.28 mA at tt,
detector and controller together. The flow's power report gives the
controller alone 15.2 uA while deciding at 200 MHz at the ff_100C_1v95
Liberty corner, and stays as a cross-check.

The ss_hot and ss_cold figures are higher than the fast corners' and come
with the routed controller: the powerdown bench in the manual mode reads the
same 1.24 uA at ss_hot with every cell from its schematic (``signoff sim
signoff/tia.toml powerdown --corner ss_hot --schematic``), against 0.0115 uA
with the earlier d_cosim controller. Nearly all of it is drawn by the two
delay cells of the routed controller (sky130_fd_sc_hd__dlygate4sd3_1), one
on power_down and one on an inner net. Each holds a pfet_01v8_hvt of
w = 0.42 um and l = 0.5 um that is off with the whole supply across it in
either input state, and the kit's ss model of that device leaks far more
than its tt and ff models. An operating point of one such cell alone from
the kit's SPICE netlist, in plain ngspice with the kit's ss models at 1.71 V
and ngbehavior=hsa as in signoff's runs, reads
0.618 uA at 85 C and 0.052 uA at -40 C in either input state, so the two
cells account for the powerdown bench's 1.24 uA at ss_hot and 0.105 uA at
ss_cold.

Model
-----

tia/model.py describes the closed loop of each range at each corner as

    T(s) = T0 / ((1 + s/p1)(1 + s/p2))

    Zt(s) = R_eff A_out(s) (1/beta(s)) T(s)/(1 + T(s)) H_buf(s)

    i_n^2(f) = i_w^2 + (e_n 2 pi f C_T)^2

T0, p1 and p2 are a two-pole fit to the loop gain of the loop bench. beta(s)
is the current ratio of the feedback network alone (RF1, RE2 with the peaking
capacitors, the range branch and its switch), cut out of the extracted core
with its wiring capacitance and simulated with s2 driven and the input held at
AC ground, so the zero of the peaking capacitors stays in 1/beta(s).
R_eff A_out(s) is the voltage on amp_out per amp of M2 current, from the
amplifier with its loop opened at the input, and H_buf(s) is the follower into
the terminated load. The white term i_w^2 is the thermal noise of the feedback
network, and e_n is the open amplifier's input voltage noise across the input
capacitance C_T. The model bench (``python3 -m tia.model_bench``, run by
signoff at every corner) runs these block simulations through the corner's
header and netlist, builds the model and compares it with the transistors'
own closed loop at the same corner.

.. begin model table generated by doc/datasheet_table.py

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_high model / transistors (MHz)
     - bw_error_pct
     - zt_high model / transistors (dBohm)
     - noise model / transistors (nA)
     - bw_low model / transistors (MHz)
     - low-range error (%)
   * - tt
     - 450.7 / 449.5
     - 0.2521
     - 66.88 / 67
     - 29.28 / 31.93
     - 1189 / 1119
     - 6.251
   * - ss_hot
     - 369.5 / 374.3
     - 1.295
     - 66.89 / 67.03
     - 31.4 / 34.5
     - 952.7 / 886.7
     - 7.436
   * - ss_cold
     - 388.5 / 390.8
     - 0.5901
     - 66.67 / 66.82
     - 25.13 / 29.42
     - 967.7 / 911.7
     - 6.144
   * - ff_hot
     - 473.4 / 471.6
     - 0.3661
     - 66.4 / 66.52
     - 33.13 / 35.99
     - 1375 / 1297
     - 6.006
   * - ff_cold
     - 515.4 / 516.2
     - 0.172
     - 66.36 / 66.47
     - 26.55 / 29.62
     - 1377 / 1378
     - 0.06429
   * - ss_cold_rlow
     - 460.5 / 458.6
     - 0.4037
     - 65.22 / 65.38
     - 27.39 / 33.63
     - 1265 / 1202
     - 5.224

Model bench figures from the whole run ``make check`` of .ci/run on a clean clone of commit 6d2c6e7, with tia, tia_amp, tia_bias, tia_buffer, tia_clamp, tia_range_detect extracted (with tia_range_ctrl, tia_range_switch drawn inside).

.. end of generated model table

The model's noise reads 8 to 19 % low because it leaves out the follower,
the sink with its line and the rest of the bias, whose noise reaches the pin
without passing through the amplifier. They carry about a fifth of the noise
power at tt (hand design, section "Noise"). The low-range bandwidth has no row; the model reads it high
because the fit of the low range's loop gain, which has its second pole above
1 GHz, misses the poles above it.

Eye
---

``make eye`` sends four periods of PRBS15 (131068 bits at 400 Mb/s, 150 ps
edges) through the model of each corner and range, with seeded noise drawn
from the model's input noise density, and records the eye in runs/eye.csv.
The noise is an estimate from the model, because ngspice has no seeded
transient noise. The error rate is estimated from the eye's Q.

Every corner and range gives an open eye with no failed line. At 20 uA in
the high range and 200 uA in the low range the noise sigma is 0.1 to 0.3 mV
against a swing of 36 to 105 mV, so the Q-based error rate underflows and the
table gives its logarithm. Height is the inner opening at the best sampling
delay and width the span of delays over which every bit is still on its side
of the threshold. These figures come from the model, not from transistors.

.. begin eye table generated by doc/datasheet_table.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Peak (uA)
     - Height (mV)
     - Width (UI)
     - Q
     - log10 BER estimate
     - Status
   * - tt
     - high
     - 20
     - 42.27
     - 0.9864
     - 99.55
     - -2154
     - ok
   * - tt
     - low
     - 200
     - 102.4
     - 0.9984
     - 319.6
     - -2.219e+04
     - ok
   * - ss_hot
     - high
     - 20
     - 42.39
     - 0.9864
     - 113.1
     - -2778
     - ok
   * - ss_hot
     - low
     - 200
     - 104
     - 0.9983
     - 388.9
     - -3.284e+04
     - ok
   * - ss_cold
     - high
     - 20
     - 41.51
     - 0.9891
     - 131
     - -3728
     - ok
   * - ss_cold
     - low
     - 200
     - 102.3
     - 0.9987
     - 481.6
     - -5.037e+04
     - ok
   * - ff_hot
     - high
     - 20
     - 39.68
     - 0.9850
     - 78.63
     - -1345
     - ok
   * - ff_hot
     - low
     - 200
     - 96.94
     - 0.9979
     - 238.6
     - -1.237e+04
     - ok
   * - ff_cold
     - high
     - 20
     - 39.81
     - 0.9885
     - 92.12
     - -1845
     - ok
   * - ff_cold
     - low
     - 200
     - 95.33
     - 0.9986
     - 282.4
     - -1.732e+04
     - ok
   * - ss_cold_rlow
     - high
     - 20
     - 35.15
     - 0.9898
     - 125.4
     - -3418
     - ok
   * - ss_cold_rlow
     - low
     - 200
     - 88.19
     - 0.9987
     - 378.7
     - -3.115e+04
     - ok

From runs/eye.csv, written by ``make eye``. Each line of the file gives its seed and the command that repeats it.

.. end of generated eye table

.. figure:: eye.png
   :alt: Model eye at tt, high range

   The eye of the tt line of runs/eye.csv in the high range (20 uA peak,
   seed 1), drawn by ``make plots`` from the model that ``make eye`` wrote at
   commit b2d4523.

Supply rejection
----------------

The amplifier's load resistors hang from vdd through the headers, so a
ripple on vdd reaches amp_out almost undivided and the follower carries it to
the pin. The supply gain is v(out)/v(vdd) with the AC source on the IP's vdd
and the photodiode's cathode on its own supply. It is flat from 1 MHz up and
is the same in both ranges, so supply decoupling at the IP matters more than
the range. PSRR is taken here as the transimpedance over the supply gain,
20 log10 of the magnitude of Zt in ohm less the supply gain in dB: at 73 dB,
1 mV on vdd moves the pin as much as 0.22 uA of photocurrent in the high
range. Both are the worst over 1 to 250 MHz, which at every corner is at
1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply gain (dB)
     - PSRR, high range (dB)
     - PSRR, low range (dB)
   * - tt
     - -6.46
     - 73.5
     - 61.3
   * - ss_hot
     - -7.87
     - 74.9
     - 62.9
   * - ss_cold
     - -7.60
     - 74.4
     - 62.4
   * - ff_hot
     - -5.76
     - 72.3
     - 60.1
   * - ff_cold
     - -5.33
     - 71.8
     - 59.5
   * - ss_cold_rlow
     - -6.74
     - 72.1
     - 60.4

From ``signoff sim doc/datasheet.toml psrr`` (benches/psrr.sp) at commit
744a48f (the same figures as at bf4fc90, before the automatic mode), with
tia_amp extracted and the other cells from their schematics.

Overload and recovery
---------------------

The photocurrent that the loop cannot carry lifts the input node through
RF1 until the clamp, a PMOS from the input to vss, takes it. The overload
limit of a range is the largest DC photocurrent at which every gate-source,
gate-drain and drain-source voltage of every 1.8 V MOS stays within 1.95 V,
the range in which the kit's documentation gives these devices' models as
valid (the installed kit carries no voltage limit for them). In both ranges
M1's gate is the first to reach it, with the clamp's own drain-source
voltage at the same current, because both sit on the input. Note that the
input then sits near a 1.8 V cathode, so the photodiode itself loses its
reverse bias near the same current. The limit is a DC figure: the body
terminals and any overshoot of the input during a pulse were not checked
against the rating.

The recovery time is measured after a 100 ns pulse at the lowest limit over
the corners (1200 uA in the high range, 1800 uA in the low range), from the
pulse's falling edge until the pin stays within 2 mV of its level before the
pulse. At the corners whose own limit is higher the pulse is below it, so
their recovery is for that lower current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit, high range (uA)
     - Limit, low range (uA)
     - Recovery, high range (ns)
     - Recovery, low range (ns)
   * - tt
     - 1326
     - 2125
     - 4.23
     - 2.32
   * - ss_hot
     - 1283
     - 1895
     - 5.11
     - 2.95
   * - ss_cold
     - 1212
     - 1826
     - 4.99
     - 2.90
   * - ff_hot
     - 1469
     - 2427
     - 3.13
     - 1.90
   * - ff_cold
     - 1389
     - 2423
     - 2.97
     - 1.63
   * - ss_cold_rlow
     - 1294
     - 2063
     - 3.98
     - 2.37

From ``signoff sim doc/datasheet.toml overload`` (benches/overload.sp, a DC
sweep of the photocurrent in 5 uA steps) and ``signoff sim doc/datasheet.toml
recovery`` (benches/recovery.sp) at commit 744a48f, with tia_amp extracted and
the other cells from their schematics. The limit is interpolated between
sweep points, so it is good to about 1 uA.

Output level
------------

The pin sits at the follower's output level, and the termination at vterm
takes whatever current the difference drives through 50 ohm. The benches
terminate at 0.570 V, the pin level at tt, and the row out_level reports the
pin minus vterm with no photocurrent, before any trim. The spread over the
corners is set by the follower's Vgs and the amplifier's output level, and
under mismatch by the follower and the sink mirror. A receiver that slices at
a fixed level must allow for it, or set vterm per part.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin level (mV)
     - Pin minus vterm (mV)
     - Sink current (mA)
     - Follower share of the sink (%)
   * - tt
     - 571.5
     - 1.5
     - 4.72
     - 100.6
   * - ss_hot
     - 524.1
     - -45.9
     - 4.13
     - 77.8
   * - ss_cold
     - 479.2
     - -90.8
     - 4.27
     - 57.5
   * - ff_hot
     - 669.7
     - 99.7
     - 5.20
     - 138.3
   * - ff_cold
     - 626.4
     - 56.4
     - 5.49
     - 120.5
   * - ss_cold_rlow
     - 448.5
     - -121.5
     - 5.62
     - 56.7

Under 30 fixed-seed mismatch samples at tt the pin minus vterm spans -5.7 to
+8.2 mV (3 sigma about the mean). All figures are from the dc bench in the
whole run ``make check`` at commit b68cda1, with every analog block
extracted. Where the pin sits below vterm the termination pushes current
into the pin, and the follower's share of the sink falls; the lowest, 57 %
at ss_cold_rlow, still leaves the follower biased.

Power-down current
------------------

With power_down high the headers open, the bias stops, the follower's gate
is clamped, the detector is off and the controller's clock receiver is
held. What is left is leakage, and the row powerdown holds it to at most
2 uA at ff_hot. The controller's cells are in these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current in power-down (uA)
   * - tt
     - 0.0014
   * - ss_hot
     - 1.24
   * - ss_cold
     - 0.105
   * - ff_hot
     - 0.130
   * - ff_cold
     - 0.0010
   * - ss_cold_rlow
     - 0.105

From ``signoff sim signoff/tia.toml powerdown --corner CORNER`` at each
corner at commit dcea7f9 on the macro's extraction (the whole run of .ci/run
on a clean clone of commit 6d2c6e7 reads the same 0.130 uA at ff_hot), in
the manual mode with clk held low. The current is taken at the end of a
transient, not from an operating point alone. The flow's Liberty leakage of
the controller, 0.43 uA at ff_100C_1v95 (100 C, 1.95 V), is more than the
whole macro draws at ff_hot (85 C, 1.89 V). The slow corners' higher figures
are discussed under "Supply current of the automatic mode".

Curves
------

The curves are drawn by doc/plots.py (``make plots``) from the bench folders
of the whole run ``make check`` at commit b68cda1, with every analog block
extracted. Each PNG carries the same words in its lower corner. The model eye (doc/eye.png) is from ``make eye`` at
commit b2d4523, as the eye table says.

.. figure:: zt.png
   :alt: Transimpedance against frequency

   Transimpedance into the terminated load, both ranges, at the five corners
   and ss_cold_rlow (ac bench).

.. figure:: noise.png
   :alt: Input noise density

   Input-referred noise density in the high range, output noise over the
   10 MHz transimpedance as the noise row takes it (noise bench).

.. figure:: s22.png
   :alt: S22

   Output reflection against a 50 ohm port, both ranges (s22 bench).

.. figure:: wake.png
   :alt: Wake-up

   The pin after power-down release with 50 uA of photocurrent present,
   high range (wake bench).

Layout
------

The IP is one macro, 156.1 um by 155.6 um (24 289 um2, 0.0243 mm2), drawn
by layout/tia.py from the blocks' layouts and the controller's routed layout.
Its LEF abstract is written by Magic. The pictures are drawn by ``make
layout-png`` from the GDS that ``make layout`` builds, and the controller's
by ``python3 -m tia.flow --png`` from the routed GDS of its flow.

.. figure:: tia_layout.png
   :alt: Layout of the macro tia

   The macro. The core along the bottom with in entering from the left edge
   over the clamp, the buffer above the core's top amp_out exit, the
   detector and the bias above it, and the controller in its substrate ring
   at the top right under the control pins. out leaves on the right edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - in
     - left
     - metal2
   * - out
     - right
     - metal3
   * - clk, power_down, auto_range, range_low, range_state
     - top, above the controller
     - metal2
   * - vss
     - ring
     - metal4
   * - vdd
     - ring
     - metal5

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - tia_amp, with the range switch
     - 137.0 x 34.4
     - 4712
     - 418
   * - tia_buffer
     - 91.9 x 11.5
     - 1055
     - 164
   * - tia_bias
     - 79.2 x 51.5
     - 4077
     - 602
   * - tia_clamp
     - 4.1 x 7.8
     - 31.9
     - 6.9
   * - tia_range_detect
     - 86.3 x 35.8
     - 3088
     - 269
   * - tia_range_ctrl, routed
     - 50.0 x 50.0
     - 2500 (669 of cells)
     - extracted within the macro
   * - tia, the macro
     - 156.1 x 155.6
     - 24 289
     - 2178

Areas and wiring are the LVS and extraction figures of each block's own
configuration and of signoff/tia_top.toml in .ci/run on a clean clone of
commit 6d2c6e7, and the controller's the die and cell area of its flow at the same
commit. The wiring that the macro adds between the blocks is in the README
(section "Layout"): 2.8 fF on in and 7.8 fF on amp_out.

.. figure:: tia_amp_layout.png
   :alt: Layout of tia_amp

   tia_amp. The resistor array runs along the bottom, the channel of metal2
   tracks above it, and the devices and MIM capacitors along the top.

.. figure:: tia_buffer_layout.png
   :alt: Layout of tia_buffer

   tia_buffer. The power-down pull-down, the sink's ten units as one
   40-finger device with end dummies, the follower and the four 5.73 um
   series units; the path from the follower's source to out is sized for
   7.5 mA from the kit's current limits.

.. figure:: tia_bias_layout.png
   :alt: Layout of tia_bias

   tia_bias. Four rows of devices around two channels, the PMOS mirror and
   line_p groups at the top and the resistor array at the bottom, each
   matched group ending in dummy devices.

.. figure:: tia_clamp_layout.png
   :alt: Layout of tia_clamp

   tia_clamp, one two-finger PMOS with in on its inner stripe.

.. figure:: tia_range_detect_layout.png
   :alt: Layout of tia_range_detect

   tia_range_detect. The two input pairs side by side at the top left, each
   one diffusion in common centroid, the comparators and the replica to
   their right and below, and the resistor array at the bottom right.

.. figure:: tia_range_ctrl_layout.png
   :alt: Layout of tia_range_ctrl

   tia_range_ctrl, routed by OpenROAD on sky130hd, 50 x 50 um with its pins
   fixed on the top and left edges.
