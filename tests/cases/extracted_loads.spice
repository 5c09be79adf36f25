* tiny pga_loads as extracted with capacitance alone, for tests/test_extracted.py
.subckt pga_loads outp outn vdd
X0 outp vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=2.5
X1 vdd vdd outn vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=2.5
C0 outp vdd 2e-15
C1 outn vdd 2e-15
.ends pga_loads
