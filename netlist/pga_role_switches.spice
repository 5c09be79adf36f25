** pga_role_switches: netlisted by xschem from xschem/pga_role_switches.sch, which pennant views generates
.subckt pga_role_switches inp inn outp outn g1p g1n g2p g2n s sb vdd
*.PININFO inp:B inn:B outp:B outn:B g1p:B g1n:B g2p:B g2n:B s:B sb:B vdd:B
XMI1P g1p sb inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=0.696 as=0.7656 pd=5.09 ps=5.599 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=20 m=20
XMI1N g1n sb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=0.696 as=0.7656 pd=5.09 ps=5.599 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=20 m=20
XMD1P g1p s outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.725 as=0.805556 pd=5.29 ps=5.87778 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=18 m=18
XMD1N g1n s outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.725 as=0.805556 pd=5.29 ps=5.87778 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=18 m=18
XMI2P g2p s inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.6 nf=1 ad=0.8004 as=0.8004 pd=5.868 ps=5.868 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMI2N g2n s inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.6 nf=1 ad=0.8004 as=0.8004 pd=5.868 ps=5.868 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMD2P g2p sb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1 ad=0.6525 as=0.97875 pd=4.79 ps=7.185 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=4 m=4
XMD2N g2n sb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=1 ad=0.6525 as=0.97875 pd=4.79 ps=7.185 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=4 m=4
.ends
