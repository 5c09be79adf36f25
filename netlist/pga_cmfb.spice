** pga_cmfb: netlisted by xschem from xschem/pga_cmfb.sch, which pennant views generates
.subckt pga_cmfb outp outn vcm vbn vdd vss
*.PININFO outp:B outn:B vcm:B vbn:B vdd:B vss:B
XMC1 x outp c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.825 nf=1 ad=0.932833 as=0.932833 pd=6.82 ps=6.82 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=3 m=3
XMC1R y vcm c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.825 nf=1 ad=0.932833 as=0.932833 pd=6.82 ps=6.82 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=3 m=3
XMC2 x outn c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.825 nf=1 ad=0.932833 as=0.932833 pd=6.82 ps=6.82 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=3 m=3
XMC2R y vcm c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.825 nf=1 ad=0.932833 as=0.932833 pd=6.82 ps=6.82 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=3 m=3
XMCT1 c1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.507 nf=1 ad=0.0773842 as=0.0773842 pd=0.838947 ps=0.838947 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMCT2 c2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.507 nf=1 ad=0.0773842 as=0.0773842 pd=0.838947 ps=0.838947 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=19 m=19
XMCX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.753 nf=1 ad=0.742199 as=0.742199 pd=5.43092 ps=5.43092 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=13 m=13
XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.753 nf=1 ad=0.742199 as=0.742199 pd=5.43092 ps=5.43092 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=13 m=13
XMTRP outp y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.753 nf=1 ad=0.742199 as=0.742199 pd=5.43092 ps=5.43092 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=13 m=13
XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.753 nf=1 ad=0.742199 as=0.742199 pd=5.43092 ps=5.43092 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=13 m=13
.ends
