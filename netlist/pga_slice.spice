** pga_slice: netlisted by xschem from xschem/pga_slice.sch, which pennant views generates
.subckt pga_slice outp outn gp gn tg vss
*.PININFO outp:B outn:B gp:B gn:B tg:B vss:B
XMA outn gp source vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMB outp gn source vss sky130_fd_pr__nfet_01v8 L=2.5 W=1.68 nf=1 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMT source tg vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.56 nf=1 ad=0.0812 as=0.1624 pd=0.85 ps=1.7 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
.ends
