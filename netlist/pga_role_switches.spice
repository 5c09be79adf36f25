** pga_role_switches: netlisted by xschem from xschem/pga_role_switches.sch, which pennant views generates
.subckt pga_role_switches inp inn outp outn g1p g1n g2p g2n s sb vdd
*.PININFO inp:B inn:B outp:B outn:B g1p:B g1n:B g2p:B g2n:B s:B sb:B vdd:B
XMI1P g1p sb inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1 ad=0.6525 as=0.815625 pd=4.79 ps=5.9875 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=8 m=8
XMI1N g1n sb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1 ad=0.6525 as=0.815625 pd=4.79 ps=5.9875 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=8 m=8
XMD1P g1p s outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=0.696 as=0.8352 pd=5.09 ps=6.108 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=10 m=10
XMD1N g1n s outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=0.696 as=0.8352 pd=5.09 ps=6.108 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=10 m=10
XMI2P g2p s inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMI2N g2n s inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMD2P g2p sb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMD2N g2n sb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
.ends
