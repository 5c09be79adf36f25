** pga_role_switches: netlisted by xschem from xschem/pga_role_switches.sch, which pennant views generates
.subckt pga_role_switches inp inn outp outn g1p g1n g2p g2n s sb vdd
*.PININFO inp:B inn:B outp:B outn:B g1p:B g1n:B g2p:B g2n:B s:B sb:B vdd:B
XMI1P g1p sb inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.828571 as=0.828571 pd=6.04571 ps=6.04571 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=7 m=7
XMI1N g1n sb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.828571 as=0.828571 pd=6.04571 ps=6.04571 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=7 m=7
XMD1P g1p s outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=0.7424 as=0.7424 pd=5.42933 ps=5.42933 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=15 m=15
XMD1N g1n s outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad=0.7424 as=0.7424 pd=5.42933 ps=5.42933 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=15 m=15
XMI2P g2p s inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMI2N g2n s inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
XMD2P g2p sb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.773333 as=0.773333 pd=5.72 ps=5.72 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMD2N g2n sb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.773333 as=0.773333 pd=5.72 ps=5.72 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
.ends
