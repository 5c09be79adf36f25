** two-slice arrays for tests/test_gradient.py: one slice of each array and one that is no slice
.subckt pga_arrays outp outn g1p g1n g2p g2n vbn vss
XS1F_001 outp outn g1p g1n vbn vss pga_slice
XS2F_001 outp outn g2p g2n vbn
+ vss pga_slice
XS1DUMMY outp outn g1p g1n vbn vss pga_other
.ends

.subckt pga_slice outp outn gp gn tg vss
XMA outn gp source vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.02 nf=1 ad=0.1479 as=0.2958 pd=1.31 ps=2.62
+ sa=0 sb=0 sd=0 mult=2 m=2
XMB outp gn source vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.02 nf=1 mult=2 m=2
XMT source tg vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.51 nf=1 mult=2 m=2
.ends

.subckt pga_other outp outn gp gn tg vss
R1 outp vss 1k
.ends
