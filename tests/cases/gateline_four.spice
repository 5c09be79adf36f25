* test case written for the gateline tests: the four gate lines, each one gate behind one resistor
.subckt four g1p g1n g2p g2n d s vss
X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.8
X1 d g1n__a s vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.8
X2 d g2p__a s vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.8
X3 d g2n__a s vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.8
Rw0 g1p g1p__a 5.0
Rw1 g1n g1n__a 6.0
Rw2 g2p g2p__a 5.5
Rw3 g2n g2n__a 6.5
.ends four
