* tiny pga_cmfb as Magic names its devices, with some drains and sources swapped, for tests/test_commonmode.py
.subckt pga_cmfb outp outn vcm vdd vss
X0 outp y vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
X1 vdd y outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
X2 outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
X3 vdd y outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
X4 y y vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
X5 vdd y y vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
X6 x outp c1 vss sky130_fd_pr__nfet_01v8 ad=0.755 pd=5.56 as=0.755 ps=5.56 w=4.343 l=1
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1
C0 outp vss 1e-15
.ends pga_cmfb
