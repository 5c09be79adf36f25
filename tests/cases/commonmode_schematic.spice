** tiny pga schematic for tests/test_commonmode.py: the CMFB with its trim, and one load
.subckt pga vdd vss outp outn vcm
XCMFB outp outn vcm vdd vss pga_cmfb
XLOADS outp outn vdd pga_loads
.ends

* the CMFB, with a quoted parameter that holds spaces
.subckt pga_cmfb outp outn vcm vdd vss
XMC1 x outp c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.343 nf=1 nrd='0.29 / W' nrs='0.29 / W'
+ mult=5 m=5
XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 nrd='0.29 / W' nrs='0.29 / W' mult=19 m=19
XMTRP outp y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 nrd='0.29 / W' nrs='0.29 / W' mult=19
+ m=19
XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 nrd='0.29 / W' nrs='0.29 / W' mult=19 m=19
.ends

.subckt pga_loads outp outn vdd
XMP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 mult=2 m=2
XMN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 mult=2 m=2
.ends
