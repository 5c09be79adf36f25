** pga_slice: netlisted by xschem from xschem/pga_slice.sch, which pennant views generates
.subckt pga_slice outp outn gp gn tg vss
*.PININFO outp:B outn:B gp:B gn:B tg:B vss:B
XMA outn gp source vss sky130_fd_pr__nfet_01v8 L=1.5 W=1.05 nf=1 ad=0.15225 as=0.3045 pd=1.34 ps=2.68 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMB outp gn source vss sky130_fd_pr__nfet_01v8 L=1.5 W=1.05 nf=1 ad=0.15225 as=0.3045 pd=1.34 ps=2.68 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMT source tg vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.44 nf=1 ad=0.0638 as=0.1276 pd=0.73 ps=1.46 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
.ends
