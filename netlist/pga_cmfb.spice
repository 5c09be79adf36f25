** pga_cmfb: netlisted by xschem from xschem/pga_cmfb.sch, which pennant views generates
.subckt pga_cmfb outp outn vcm vbn vdd vss
*.PININFO outp:B outn:B vcm:B vbn:B vdd:B vss:B
XMC1 x outp c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.42 nf=1 ad=0.6409 as=0.96135 pd=4.71 ps=7.065 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=4 m=4
XMC1R y vcm c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.42 nf=1 ad=0.6409 as=0.96135 pd=4.71 ps=7.065 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=4 m=4
XMC2 x outn c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.42 nf=1 ad=0.6409 as=0.96135 pd=4.71 ps=7.065 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=4 m=4
XMC2R y vcm c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.42 nf=1 ad=0.6409 as=0.96135 pd=4.71 ps=7.065 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=4 m=4
XMCT1 c1 vbn vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.557 nf=1 ad=0.0850158 as=0.0850158 pd=0.891579 ps=0.891579 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMCT2 c2 vbn vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=0.557 nf=1 ad=0.0850158 as=0.0850158 pd=0.891579 ps=0.891579 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMCX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.737 nf=1 ad=0.686865 as=0.772723 pd=5.027 ps=5.65538 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=16 m=16
XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.737 nf=1 ad=0.686865 as=0.772723 pd=5.027 ps=5.65538 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=16 m=16
XMTRP outp y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.737 nf=1 ad=0.686865 as=0.772723 pd=5.027 ps=5.65538 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=16 m=16
XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.737 nf=1 ad=0.686865 as=0.772723 pd=5.027 ps=5.65538 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=16 m=16
.ends
