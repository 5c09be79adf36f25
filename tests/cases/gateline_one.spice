* test case written for the gateline tests: one gate behind one 10 ohm resistor
.subckt one g1p d s vss
X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=1.97 as=0.24 ps=1.97 w=1.68 l=2.5
Rw0 g1p g1p__a 10
Cw0 g1p__a vss 1.5e-15
Cw1 g1p g1p__a 2e-15
Cw2 d g1p 0.5f
.ends one
