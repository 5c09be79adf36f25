** tiny pga schematic for tests/test_extracted.py, with three subcircuits
.subckt pga vdd vss inp inn outp outn
XARRAYS outp outn inp inn vss pga_arrays
XLOADS outp outn vdd pga_loads
.ends

* the arrays, whose port line goes on over a continuation
.subckt pga_arrays outp outn g1p g1n
+ vss
XS0 outp outn g1p g1n vss pga_slice
.ends

.subckt pga_loads outp outn vdd
R1 vdd outp 10k
R2 vdd outn 10k
.ends

.subckt pga_slice outp outn gp gn vss
XMA outn gp vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=3.36 nf=2
XMB outp gn vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=3.36 nf=2
.ends
