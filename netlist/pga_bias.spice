** pga_bias: netlisted by xschem from xschem/pga_bias.sch, which pennant views generates
.subckt pga_bias ibias vbp vdd vss
*.PININFO ibias:B vbp:B vdd:B vss:B
XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.463 nf=1 ad=0.067135 as=0.100703 pd=0.753 ps=1.1295 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=4 m=4
XMBM vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.467 nf=1 ad=0.067715 as=0.101572 pd=0.757 ps=1.1355 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=4 m=4
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.875 nf=1 ad=0.271875 as=0.32625 pd=2.165 ps=2.598 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=10 m=10
.ends
