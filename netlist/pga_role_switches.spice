** pga_role_switches: netlisted by xschem from xschem/pga_role_switches.sch, which pennant views generates
.subckt pga_role_switches inp inn outp outn g1p g1n g2p g2n s sb vdd
*.PININFO inp:B inn:B outp:B outn:B g1p:B g1n:B g2p:B g2n:B s:B sb:B vdd:B
XMI1P g1p sb inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.636 nf=1 ad=0.733331 as=0.733331 pd=5.37382 ps=5.37382 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
XMI1N g1n sb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.636 nf=1 ad=0.733331 as=0.733331 pd=5.37382 ps=5.37382 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=11 m=11
XMD1P g1p s outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.780769 as=0.780769 pd=5.69692 ps=5.69692 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=13 m=13
XMD1N g1n s outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.780769 as=0.780769 pd=5.69692 ps=5.69692 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=13 m=13
XMI2P g2p s inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.773333 as=0.773333 pd=5.72 ps=5.72 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMI2N g2n s inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.773333 as=0.773333 pd=5.72 ps=5.72 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMD2P g2p sb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.773333 as=0.773333 pd=5.72 ps=5.72 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
XMD2N g2n sb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.773333 as=0.773333 pd=5.72 ps=5.72 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=3 m=3
.ends
