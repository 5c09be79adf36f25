* test case written for the gateline tests: a resistor value cut in the middle
.subckt garbled g1p d s vss
X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 g1p g1p__b 10
Rw1 g1p__b g1p__a 12.x
.ends garbled
