# Test inputs

`loop_ideal_v.txt` and `loop_ideal_i.txt` are generated: `sh make_loop_ideal.sh` runs ngspice on `loop_ideal.sp`, an ideal loop whose gain is known in closed form, and writes both. The test of Tian's loop gain reads them, and another test reruns the deck and compares.

`model_no_output.sp` and `model_error.sp` are decks for the model bench's runner: the first runs cleanly but writes no file, the second names a model that does not exist. Each must make the bench fail.

`buffer_40ohm.txt` and `clamp_300ohm.txt` are small wrdata files of the buffer and clamp benches with known answers: a 40 ohm output (with a pole at 2 GHz) seen through the 50 ohm port, and a clamp of 1.5 V plus 300 ohm, which reaches 1.83 V at 1.1 mA.

`bias_unit.txt` is a wrdata record of the bias bench: one sink unit off until 20 ns, ramping to 470 uA at 60 ns and steady to 400 ns, so its final current is 470 uA.

`detect_ramp.txt` is a wrdata record of the detector bench: amp_out rises 70 mV each 0.1 us from 1.1 V, light crosses half the supply midway between 0.3 and 0.4 us and over a third of the way from 0.6 to 0.7 us, so the levels are 1.345 V and 1.5433 V and the gap is 198.3 mV.

`flow_report.log` holds the lines of one corner's flow/report.tcl log that the flow bench reads (the slacks, cells, area and power table at ff_100C_1v95), taken from a run of `python3 -m tia.flow`; the test reads its figures back and fails it when a line is missing or an error line is added.

`fingers.spice` is a small extracted netlist for tia/merge_fingers.py: three fingers of one device (one drawn the other way round), a tied dummy, a device of another length, a resistor and two wiring capacitors.

`kit_cells.spice`, `routed_power.v` and `routed_yosys.spice` are for the routed netlist that the flow bench writes as SPICE. The first is a tiny kit library: an inverter, a buffer whose pin list goes on over a continuation line, and a fill cell with no devices. The second is the shape of OpenROAD's routed Verilog with power pins, one buffer from range_low to range_sel, and the third the shape of what Yosys's write_spice makes of a routed netlist, three kit cells.

`steps_clean.sp`, `steps_short.sp`, `steps_error.sp` and `steps_too_small.sp` are decks for the runner of the step bench, each with the bench's tmax and tstop parameters. The first sends the burst pattern through a 300 ps RC and runs through with no bit error. The second runs cleanly but stops at half of tstop, the third names a model that does not exist, and in the fourth a current source flips with the voltage of its own node, so ngspice stops with "timestep too small" at node a. Each of the last three must count as an aborted run.

`wiring_macro.spice` and `wiring_leaf_a.spice` are small capacitor netlists for tia/wiring.py: the macro holds 4.5 fF on in (a capacitor with both ends on in counts for nothing), the leaf 2 fF on its port, so the wiring added is 2.5 fF.
