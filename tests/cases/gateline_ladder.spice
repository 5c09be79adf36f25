* test case written for the gateline tests: a 10 ohm line of 20 resistors of 0.5 ohm, with a gate of area 1 at the middle of each ohm
.subckt ladder g1p d s vss
X1 d g1p__n1 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 d g1p__n3 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 d g1p__n5 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X7 d g1p__n7 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X9 d g1p__n9 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X11 d g1p__n11 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X13 d g1p__n13 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X15 d g1p__n15 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X17 d g1p__n17 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X19 d g1p__n19 s vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw1 g1p g1p__n1 0.5
Rw2 g1p__n1 g1p__n2 0.5
Rw3 g1p__n2 g1p__n3 0.5
Rw4 g1p__n3 g1p__n4 0.5
Rw5 g1p__n4 g1p__n5 0.5
Rw6 g1p__n5 g1p__n6 0.5
Rw7 g1p__n6 g1p__n7 0.5
Rw8 g1p__n7 g1p__n8 0.5
Rw9 g1p__n8 g1p__n9 0.5
Rw10 g1p__n9 g1p__n10 0.5
Rw11 g1p__n10 g1p__n11 0.5
Rw12 g1p__n11 g1p__n12 0.5
Rw13 g1p__n12 g1p__n13 0.5
Rw14 g1p__n13 g1p__n14 0.5
Rw15 g1p__n14 g1p__n15 0.5
Rw16 g1p__n15 g1p__n16 0.5
Rw17 g1p__n16 g1p__n17 0.5
Rw18 g1p__n17 g1p__n18 0.5
Rw19 g1p__n18 g1p__n19 0.5
Rw20 g1p__n19 g1p__n20 0.5
.ends ladder
