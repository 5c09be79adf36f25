** pga_bias: netlisted by xschem from xschem/pga_bias.sch, which pennant views generates
.subckt pga_bias ibias vbp vdd vss
*.PININFO ibias:B vbp:B vdd:B vss:B
XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.587 nf=1 ad=0.085115 as=0.127672 pd=0.877 ps=1.3155 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=4 m=4
XMBM vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.587 nf=1 ad=0.085115 as=0.127672 pd=0.877 ps=1.3155 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=4 m=4
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.321 nf=1 ad=0.336545 as=0.420681 pd=2.611 ps=3.26375 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=8 m=8
.ends
