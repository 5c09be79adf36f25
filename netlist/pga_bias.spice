** pga_bias: netlisted by xschem from xschem/pga_bias.sch, which pennant views generates
.subckt pga_bias ibias vbp vdd vss
*.PININFO ibias:B vbp:B vdd:B vss:B
XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=2.348 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMBM vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=2.348 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=18.568 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
