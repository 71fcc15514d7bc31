* Photodiode model and output load shared by every testbench

* pin level at tt, the termination voltage of every bench
.param vterm=0.570

* Photodiode: 100 fF junction and 20 ohm behind a 1 nH bond wire. The
* 0.314 ohm in series with the wire gives Q = 20 at 1 GHz. The photocurrent
* source goes from the cathode into node junction.
.subckt photodiode pin cathode junction
cj junction cathode 100f
rs junction wire 20
rloss wire bond 0.314
lbond bond pin 1n
.ends photodiode

* 50 ohm termination and 200 fF to vterm; noisy=0 in the noise bench only
.subckt load out vterm noisy=1
rterm out vterm 50 noisy={noisy}
cterm out vterm 200f
.ends load
