# Test inputs

`loop_ideal_v.txt` and `loop_ideal_i.txt` are generated: `sh make_loop_ideal.sh` runs ngspice on `loop_ideal.sp`, an ideal loop whose gain is known in closed form, and writes both. The test of Tian's loop gain reads them, and another test reruns the deck and compares.

`model_no_output.sp` and `model_error.sp` are decks for the model bench's runner: the first runs cleanly but writes no file, the second names a model that does not exist. Each must make the bench fail.
