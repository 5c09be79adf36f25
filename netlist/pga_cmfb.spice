** pga_cmfb: netlisted by xschem from xschem/pga_cmfb.sch, which pennant views generates
.subckt pga_cmfb outp outn vcm vbn vdd vss
*.PININFO outp:B outn:B vcm:B vbn:B vdd:B vss:B
XMC1 x outp c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.343 nf=1 ad=0.755682 as=0.755682 pd=5.5596 ps=5.5596 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMC1R y vcm c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.343 nf=1 ad=0.755682 as=0.755682 pd=5.5596 ps=5.5596 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMC2 x outn c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.343 nf=1 ad=0.755682 as=0.755682 pd=5.5596 ps=5.5596 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMC2R y vcm c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.343 nf=1 ad=0.755682 as=0.755682 pd=5.5596 ps=5.5596 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=5 m=5
XMCT1 c1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.516 nf=1 ad=0.07482 as=0.0801643 pd=0.806 ps=0.863571 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=28 m=28
XMCT2 c2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.516 nf=1 ad=0.07482 as=0.0801643 pd=0.806 ps=0.863571 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=28 m=28
XMCX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 ad=0.744537 as=0.744537 pd=5.44 ps=5.44 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 ad=0.744537 as=0.744537 pd=5.44 ps=5.44 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMTRP outp y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 ad=0.744537 as=0.744537 pd=5.44 ps=5.44 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878 nf=1 ad=0.744537 as=0.744537 pd=5.44 ps=5.44 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
.ends
