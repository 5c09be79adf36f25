** pga_array1_unit: netlisted by xschem from xschem/pga_array1_unit.sch, which pennant views generates
.subckt pga_array1_unit outp outn g1p g1n s1 vbn en enb vss
*.PININFO outp:B outn:B g1p:B g1n:B s1:B vbn:B en:B enb:B vss:B
XMDP1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMA1 outn g1p s1 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.265745 as=0.265745 pd=2.14909 ps=2.14909 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
XMB1 outp g1n s1 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.265745 as=0.265745 pd=2.14909 ps=2.14909 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
XMB2 outp g1n s1 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.265745 as=0.265745 pd=2.14909 ps=2.14909 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
XMA2 outn g1p s1 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.265745 as=0.265745 pd=2.14909 ps=2.14909 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
XMDP2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMDT1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.1624 pd=0.85 ps=1.7 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMT s1 tail vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.0885818 pd=0.85 ps=0.927273 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=22 m=22
XMDT2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.1624 pd=0.85 ps=1.7 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMON vbn en tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=1 m=1
XMOFF tail enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
