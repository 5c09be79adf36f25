* tiny pga_loads whose extraction also defines pga_slice, which the schematic keeps, for tests/test_extracted.py
.subckt pga_loads outp outn vdd
X0 outp vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=2.5
.ends pga_loads
.subckt pga_slice outp outn gp gn vss
R0 outp outn 1k
.ends pga_slice
