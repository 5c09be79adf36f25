* tiny pga_arrays as extracted with resistance, for tests/test_extracted.py
.subckt pga_arrays outp outn g1p g1n vss
X0 outn__label1xt0 g1p__label2xt0 vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=2.5
X1 outp__label0xt0 g1n__label3xt0 vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=2.5
Rw0 outp outp__label0xt0 6.5
Rw1 outn outn__label1xt0 6.5
Rw2 g1p g1p__label2xt0 120
Rw3 g1n g1n__label3xt0 120
Cw0 outp__label0xt0 vss 1e-15
.ends pga_arrays
