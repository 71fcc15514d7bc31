Design review
=============

The plan was reviewed against the specification before design work, by
working concrete cases through it at the worst corners. Its automatic range
decision was read against the specification and the built circuit by one
reader before that mode was designed (findings A1 to A4) and again on the
macro (A5), and the plan of the macro before it was assembled (M1 to M5).
The findings, the fixes taken and the test or run that covers each are
below. Severity is
"blocking" where a binding row would fail and "minor" where a row still
holds. "Not yet run" means the covering test is still to be built and the
item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no photocurrent in and s2 sit at Vgs1, so the RL2 drop is set by
       Vgs1/RE2. With RF1 near 2 kohm the drop reaches 1 V and M2 enters
       triode at ss_cold, with the pin near ground.
     - blocking
     - Transimpedance taken from RF1 (6.3 kohm) with RE2 = 667 ohm, so the RL2
       drop stays near 0.5 V. In this kit Vgs is 0.6 V rather than 0.45 V, so
       M2's body is also tied to s2 to keep d1 at two plain Vgs.
     - Project rows m2_headroom (dc.m2_vds_mv) and pin_level (dc.pin_mv) at
       every corner; zt_high and s22 at ss_cold. The slow, cold,
       low-resistance crossing is the corner ss_cold_rlow of
       signoff/tia.toml, so these rows run there in every whole run; the
       other three crossings were run once with every bench (hand design,
       section "Crossings").
   * - R2
     - The pin level moves across corners while vterm is fixed, and a
       constant-gm sink falls to 0.7 of its tt value at ss_cold, so the
       follower starves.
     - blocking
     - The sink follows Vgs1/RE2 through the tracking reference in tia_bias,
       with its own diode line at a tenth of the sink current. A 25 ohm series
       resistor sets the pin impedance, so the follower can be wide.
     - follower_bias and follower_bias_mismatch (dc.follower_pct),
       out_level; project row sink_current (dc.sink_ma); s22 at ss_cold;
       supply at tt. All of them also at the corner ss_cold_rlow, the
       crossing with the lowest follower share.
   * - R3
     - The ideal (1 + RF1/RE2) ratio ignores the direct path through M2, the
       RF2 loading, the change of loop gain and the switch resistance, so a
       branch sized from it misses 12 dB.
     - blocking
     - The branch was sized from the simulated closed loop: one RF1 unit in
       series with the switch. RF1 itself is six units and a tail of four
       in parallel, which centres the step near 12 dB over the corners.
     - zt_step at every corner and zt_step_mismatch (30 samples).
   * - R4
     - A two-pole model with a constant feedback factor drops the zero of the
       peaking capacitor and reads the bandwidth 10 to 35 % low.
     - blocking for model_agreement
     - The model takes beta(s) as the current ratio of the feedback network
       alone, cut out of the extracted core and simulated at the same corner,
       and the output node's own response beside the buffer's.
     - model_agreement (model.bw_error_pct) at every corner; the tests
       test_feedback_zero_moves_bandwidth and test_two_pole_bandwidth of
       tests/test_model.py.
   * - R5
     - A dead bias passes almost every row, because the termination itself
       biases the follower.
     - blocking
     - The start-up conducts whenever the loop is dead. The dc bench refuses
       the follower share when the sink carries under a tenth of its design
       current, the wake bench takes its settled level from a second run that
       never powers down, and the S22 port returns to vterm.
     - startup (startup.iref_ua) after slow and fast ramps and a power-down
       release; project row sink_current. The planted fault that leaves the
       start-up device's drain open fails the startup row (a [[fault]] of
       signoff/tia.toml).
   * - R6
     - Mirroring 4 mA from a 40 uA line makes the sink's gate line slow, so
       wake-up comes near 100 ns.
     - blocking
     - The sink's gate has its own diode at a tenth of the sink current, and
       the start-up charges every line.
     - Project row sink_settle (startup.sink_settle_ns, at most 60 ns); wake
       at every corner and at ss_cold_rlow in every whole run, and once at
       the other three crossings (hand design, section "Crossings").
   * - R7
     - The mirrored noise of the bias line exceeds its budget line.
     - minor
     - The sink line runs from its own diode at about 10:1, unfiltered, and
       the budget carries about 50 nA for it.
     - noise at every corner. The shares of RF1, M1, stage 2, the follower,
       the sink and its line and tia_bias are recorded from .noise on the
       schematic at tt, ss_hot and ss_cold (hand design, section "Noise").
   * - R8
     - The pin moves between corners by more than half a high-range data
       swing, so a fixed slicer miscounts.
     - minor
     - The burst measurement slices each run at the mid-level of its own
       settled one and zero levels.
     - function_typical and function (burst.errors); the burst tests with a
       level offset of half the swing.
   * - L1
     - Once the core is drawn, every bench simulates its extracted netlist,
       so a planted fault in cells/tia_amp.spice moves no figure.
     - blocking for the planted faults
     - Faults on the core are planted in the layout script and rebuilt with
       ``build = "make layout"``.
     - The [[fault]] branch_wrong_end of signoff/tia_amp.toml, caught by
       lvs; the [[fault]] buffer_narrow_resistor of signoff/tia.toml, planted
       in tia_buffer, which moves the model's buffer response and is caught
       by s22_high.
   * - L2
     - tia_amp instantiates tia_range_switch from another file, so listing
       tia_amp alone stops LVS, extraction and its bench.
     - blocking for LVS
     - tia_amp has its layout in its own [[cell]] entry in both
       configurations, and tia_range_switch stays listed with
       ``layout = ""``.
     - lvs and pex of signoff/tia_amp.toml; every row of signoff/tia.toml on
       the extracted core.
   * - L3
     - A fault patched into the layout script beside an already built GDS
       passes every check, because nothing rebuilds it.
     - blocking for the layout fault
     - The fault entry rebuilds the layout in the copy with
       ``build = "make layout"``, and the script writes only by relative
       paths.
     - The [[fault]] branch_wrong_end (the branch unit joined to s2 instead
       of feedback), caught by lvs.
   * - L4
     - runs/ is ignored by git, so the eye record never reaches a clone.
     - blocking for the eye record
     - .gitignore ignores runs/* but lets runs/eye.csv through, and the file
       names its generator in its first lines.
     - runs/eye.csv in the repository.
   * - L5
     - The pole fit, the eye measurement, the supply rejection, the overload
       limit and the recovery time are the project's own measurements and had
       no tests.
     - blocking for the datasheet figures
     - Each measurement comes with a known-answer test and a test that a
       garbled or truncated input fails.
     - tests/test_polefit.py, tests/test_eye.py, tests/test_model.py and
       tests/test_datasheet_measure.py.
   * - A1
     - A window counted from power-down release does not line up with the
       preamble. A burst just above the threshold trips only on a long run of
       ones in the payload and changes range there, and at 200 MHz a burst
       whose light comes 100 ns after release is never judged.
     - blocking
     - A light comparator at about half the threshold opens a six-clock
       window on the first clock that sees it, however late it comes. Light
       is latched rather than sampled, because a 1010 preamble at 400 Mb/s
       can fall on the same phase of a 200 MHz clock every bit.
     - auto_errors, auto_range, auto_errors_fast and auto_range_fast
       (benches auto_burst at 100 MHz and auto_burst_fast at 200 MHz, light at
       release and 100 ns after, 50 uA just above the threshold in the
       200 MHz bench) at every corner; the controller's testbench (light late,
       single light bit) through logic_failures.
   * - A2
     - An edge-triggered catch misses an over that is already high when
       blanking ends, as it is for 300 uA and 1 mA, so a strong burst stays
       in the high range.
     - blocking
     - The catch is a latch set whenever over is high while the window is
       open, and it sets range_sel at once.
     - logic_failures (over high at the end of blanking, a single 2.5 ns over
       bit between edges); the planted fault ctrl_edge_catch makes the catch
       a clock-edge flop and fails that row; auto_range with 300 uA and 1 mA
       bursts at release.
   * - A3
     - A free-running clock and enabled comparators draw current in
       power-down and bounce the supply during the payload, and d_cosim draws
       no current, so no bench would show it.
     - blocking for power-down
     - The clock is gated from power-down release until the lock in the
       automatic mode only, inside the logic and again at its transistor
       receiver, and the comparators are enabled over the same span. The
       controller's own current comes from the flow in the next step and is
       added to the supply and power-down figures with its source named.
     - logic_failures (gated clock stopped in the manual mode, in power-down
       and after the lock; detect_enable timing); detector_supply
       (auto_burst.detect_ma); supply and powerdown in the manual mode with
       the detector and clamp present; the datasheet's auto_supply bench in
       power-down with the clock running. Not yet run: the flow's power and
       leakage figures (signoff/pending).
   * - A4
     - A bridge driving tia_amp's range input or range_state's 50 fF would be
       an ideal source with an ideal delay between analog blocks, and the
       comparators would drive an unloaded bridge.
     - blocking
     - First the bridges sat inside the logic behind transistor buffers.
       Now the controller is its routed standard cells (M1), so no bridge
       stays in a bench that a row reads; the flow sizes range_sel's and
       range_state's drivers for 35 and 50 fF within 200 ps.
     - tia_top's LVS; the flow bench's limit_violations; every bench that
       instantiates the top runs on the macro's extraction.
   * - A5
     - At power-up in the automatic mode with power_down low, the controller
       has no reset and may lock the first burst in either range.
     - minor
     - Power-up needs 40 ns of power_down high.
     - No bench; the burst format states it.
   * - M1
     - LVS of the macro against the synthesised netlist or the d_cosim view
       fails, because the flow adds port buffers, a clock tree and repair
       buffers.
     - blocking
     - The controller's schematic is its routed netlist, 6_final with power
       pins written as SPICE by Yosys (cells/tia_range_ctrl.spice, made by
       ``make ctrl-netlist``), in every configuration. The d_cosim view is
       kept as cells/tia_range_ctrl_cosim.spice for quick runs.
     - tia_top's LVS of the macro (signoff/tia_top.toml); the flow bench's
       routed_failures (the testbench on 6_final.v) and netlist_stale (the
       committed netlist equals the one the flow writes now).
   * - M2
     - The flow places the die and pins after a trial placement, so a change
       of RTL or SDC moves the pins that the macro's wires reach.
     - blocking
     - DIE_AREA, CORE_AREA and flow/pins.tcl fix them. layout/tia.py holds
       the pin centres it is drawn to and reads the routed DEF, and stops on
       any pin or die that differs.
     - tests/test_macro_pins.py (a pin moved in a DEF of the routed form stops the
       build); tia_top's DRC and LVS.
   * - M3
     - The macro has no loop break, no separate buffer supplies and no
       detect_enable pin, and extraction renames the devices that a bench
       might probe.
     - blocking
     - loop, dc, trip, threshold, startup and the model's block decks keep
       the extracted leaves, with the macro's wiring between them from its
       extraction as loads (build/extracted/macro_loads.inc, written by
       ``python3 -m tia.wiring``). startup reads the bias reference through a
       bench-side copy of its device on the labelled net line_n. The README
       names the view of every row.
     - model_agreement and startup at every corner in the whole run; the
       startup_open fault.
   * - M4
     - Every port of tia_amp is on its left edge, so a buffer above or to the
       right gets a long amp_out or a crossing of the in and feedback join.
     - blocking for bw_high
     - tia_amp has a second amp_out exit on its top edge just right of M1's
       gate strap, the buffer sits right above it and the detector above
       the buffer; the ports trapped between in and feedback also leave from
       the core's right edge.
     - tia_top's wiring bench (macro_amp_out_wiring, at most 20 fF added;
       macro_in_wiring, at most 5 fF); bw_high on the macro in the whole run.
   * - M5
     - The controller's routed cells multiply the cost of a time step, so
       the transient benches would take most of CI's time.
     - blocking for CI
     - KLU on every transient deck (never on .noise), explicit maximum steps
       (40 ps for the burst, 200 ps for wake), and automatic plans of one
       burst a peak with both light delays and a 32-bit payload. The steps
       bench runs the burst down to a 2 ps step instead.
     - The CI time line and each bench's time in the README, from the
       run's logs.
