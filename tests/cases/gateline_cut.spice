* test case written for the gateline tests: gates of area 1 and 3 behind 10 and 40 ohm, cut after the first gate's resistor, before the second gate and the .ends
.subckt cut g1p d s vss
X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 g1p g1p__a 10
