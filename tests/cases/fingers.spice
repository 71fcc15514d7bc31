* three fingers of one device, one drawn the other way round, a tied dummy, a resistor and wiring
.subckt fingers a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.75 ps=4 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.75 ps=4 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X5 a b vss sky130_fd_pr__res_high_po_1p41 l=3.2
Cw0 a b 1e-15
Cw1 a vss 2e-15
.ends fingers
