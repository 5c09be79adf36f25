** pga_bias: netlisted by xschem from xschem/pga_bias.sch, which pennant views generates
.subckt pga_bias ibias vbp vdd vss
*.PININFO ibias:B vbp:B vdd:B vss:B
XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.522 nf=1 ad=0.090828 as=0.090828 pd=0.9744 ps=0.9744 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMBM vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.505 nf=1 ad=0.08787 as=0.08787 pd=0.954 ps=0.954 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.629 nf=1 ad=0.257678 as=0.257678 pd=2.09345 ps=2.09345 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
.ends
