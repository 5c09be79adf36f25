** pga_bias: netlisted by xschem from xschem/pga_bias.sch, which pennant views generates
.subckt pga_bias ibias vbp vdd vss
*.PININFO ibias:B vbp:B vdd:B vss:B
XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.522 nf=1 ad=0.090828 as=0.090828 pd=0.9744 ps=0.9744 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMBM vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.52 nf=1 ad=0.0754 as=0.07917 pd=0.81 ps=0.8505 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=40 m=40
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.350809 pd=2.66 ps=2.71542 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=96 m=96
.ends
