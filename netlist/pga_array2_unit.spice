** pga_array2_unit: netlisted by xschem from xschem/pga_array2_unit.sch, which pennant views generates
.subckt pga_array2_unit outp outn g2p g2n s2 vbn en enb vss
*.PININFO outp:B outn:B g2p:B g2n:B s2:B vbn:B en:B enb:B vss:B
XMDP1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMA1 outn g2p s2 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.3248 as=0.3248 pd=2.62667 ps=2.62667 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMB1 outp g2n s2 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.3248 as=0.3248 pd=2.62667 ps=2.62667 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMB2 outp g2n s2 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.3248 as=0.3248 pd=2.62667 ps=2.62667 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMA2 outn g2p s2 vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.3248 as=0.3248 pd=2.62667 ps=2.62667 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMDP2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMDT1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.1624 pd=0.85 ps=1.7 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMT s2 tail vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.108267 pd=0.85 ps=1.13333 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMDT2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.1624 pd=0.85 ps=1.7 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMON vbn en tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=1 m=1
XMOFF tail enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
