** pga_slice: netlisted by xschem from xschem/pga_slice.sch, which pennant views generates
.subckt pga_slice outp outn gp gn tg vss
*.PININFO outp:B outn:B gp:B gn:B tg:B vss:B
XMA outn gp source vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.02 nf=1 ad=0.1479 as=0.2958 pd=1.31 ps=2.62 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMB outp gn source vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.02 nf=1 ad=0.1479 as=0.2958 pd=1.31 ps=2.62 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMT source tg vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.51 nf=1 ad=0.07395 as=0.1479 pd=0.8 ps=1.6 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
.ends
