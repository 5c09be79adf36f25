** pga_loads: netlisted by xschem from xschem/pga_loads.sch, which pennant views generates
.subckt pga_loads outp outn vbp a0 a1 a2 a3 ab0 ab1 ab2 ab3 vdd vss
*.PININFO outp:B outn:B vbp:B a0:B a1:B a2:B a3:B ab0:B ab1:B ab2:B ab3:B vdd:B vss:B
XMP1FP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.348857 pd=2.66 ps=2.7003 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=132 m=132
XMP1FN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.348857 pd=2.66 ps=2.7003 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=132 m=132
XMP10P outp p1_0 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.374891 pd=2.66 ps=2.90182 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=22 m=22
XMP10N outn p1_0 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.374891 pd=2.66 ps=2.90182 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=22 m=22
XMP11P outp p1_1 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.35927 pd=2.66 ps=2.78091 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=44 m=44
XMP11N outn p1_1 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.35927 pd=2.66 ps=2.78091 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=44 m=44
XMP12P outp p1_2 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.35146 pd=2.66 ps=2.72045 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=88 m=88
XMP12N outn p1_2 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.35146 pd=2.66 ps=2.72045 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=88 m=88
XMP13P outp p1_3 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.347555 pd=2.66 ps=2.69023 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=176 m=176
XMP13N outn p1_3 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.347555 pd=2.66 ps=2.69023 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=176 m=176
XMPON1_0 p1_0 a0 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF1_0 p1_0 a0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPON1_1 p1_1 a1 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF1_1 p1_1 a1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPON1_2 p1_2 a2 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF1_2 p1_2 a2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPON1_3 p1_3 a3 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF1_3 p1_3 a3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMP2FP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.362742 pd=2.66 ps=2.80778 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=36 m=36
XMP2FN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.362742 pd=2.66 ps=2.80778 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=36 m=36
XMP20P outp p2_0 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.4582 pd=2.66 ps=3.54667 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMP20N outn p2_0 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.4582 pd=2.66 ps=3.54667 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=6 m=6
XMP21P outp p2_1 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.400925 pd=2.66 ps=3.10333 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=12 m=12
XMP21N outn p2_1 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.400925 pd=2.66 ps=3.10333 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=12 m=12
XMP22P outp p2_2 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.372288 pd=2.66 ps=2.88167 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=24 m=24
XMP22N outn p2_2 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.372288 pd=2.66 ps=2.88167 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=24 m=24
XMP23P outp p2_3 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.357969 pd=2.66 ps=2.77083 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=48 m=48
XMP23N outn p2_3 vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=2.37 nf=1 ad=0.34365 as=0.357969 pd=2.66 ps=2.77083 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=48 m=48
XMPON2_0 p2_0 ab0 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF2_0 p2_0 ab0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPON2_1 p2_1 ab1 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF2_1 p2_1 ab1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPON2_2 p2_2 ab2 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF2_2 p2_2 ab2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPON2_3 p2_3 ab3 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPOFF2_3 p2_3 ab3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
