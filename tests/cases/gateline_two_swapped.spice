* test case written for the gateline tests: gates of area 3 and 1 behind 40 and 10 ohm, the heavy one first
.subckt two g1p d s vss
X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 w=3 l=1
X1 d g1p__b s vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 g1p g1p__b 10
Rw1 g1p g1p__a 40
.ends two
