** pga_cmfb: netlisted by xschem from xschem/pga_cmfb.sch, which pennant views generates
.subckt pga_cmfb outp outn vcm vbn vdd vss
*.PININFO outp:B outn:B vcm:B vbn:B vdd:B vss:B
XMC1 x outp c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.407 nf=1 ad=0.639015 as=0.85202 pd=4.697 ps=6.26267 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMC1R y vcm c1 vss sky130_fd_pr__nfet_01v8 L=1 W=4.407 nf=1 ad=0.639015 as=0.85202 pd=4.697 ps=6.26267 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMC2 x outn c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.407 nf=1 ad=0.639015 as=0.85202 pd=4.697 ps=6.26267 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMC2R y vcm c2 vss sky130_fd_pr__nfet_01v8 L=1 W=4.407 nf=1 ad=0.639015 as=0.85202 pd=4.697 ps=6.26267 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMCT1 c1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.446 nf=1 ad=0.06467 as=0.0692893 pd=0.736 ps=0.788571 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=28 m=28
XMCT2 c2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.446 nf=1 ad=0.06467 as=0.0692893 pd=0.736 ps=0.788571 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=28 m=28
XMCX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.922 nf=1 ad=0.74472 as=0.74472 pd=5.43861 ps=5.43861 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=23 m=23
XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.922 nf=1 ad=0.74472 as=0.74472 pd=5.43861 ps=5.43861 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=23 m=23
XMTRP outp y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.922 nf=1 ad=0.74472 as=0.74472 pd=5.43861 ps=5.43861 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=23 m=23
XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.922 nf=1 ad=0.74472 as=0.74472 pd=5.43861 ps=5.43861 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=23 m=23
.ends
