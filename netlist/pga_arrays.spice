** pga_arrays: netlisted by xschem from xschem/pga_arrays.sch, which pennant views generates
.subckt pga_arrays outp outn g1p g1n g2p g2n vbn a0 a1 a2 a3 ab0 ab1 ab2 ab3 vss
*.PININFO outp:B outn:B g1p:B g1n:B g2p:B g2n:B vbn:B a0:B a1:B a2:B a3:B ab0:B ab1:B ab2:B ab3:B vss:B
XMTON1_0 vbn a0 t1_0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF1_0 t1_0 ab0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON1_1 vbn a1 t1_1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF1_1 t1_1 ab1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON1_2 vbn a2 t1_2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF1_2 t1_2 ab2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON1_3 vbn a3 t1_3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF1_3 t1_3 ab3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON2_0 vbn ab0 t2_0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF2_0 t2_0 a0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON2_1 vbn ab1 t2_1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF2_1 t2_1 a1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON2_2 vbn ab2 t2_2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF2_2 t2_2 a2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTON2_3 vbn ab3 t2_3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMTOFF2_3 t2_3 a3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XS1F_001 outp outn g1p g1n vbn vss pga_slice
XS1F_002 outp outn g1p g1n vbn vss pga_slice
XS1F_003 outp outn g1p g1n vbn vss pga_slice
XS1F_004 outp outn g1p g1n vbn vss pga_slice
XS1F_005 outp outn g1p g1n vbn vss pga_slice
XS1F_006 outp outn g1p g1n vbn vss pga_slice
XS1F_007 outp outn g1p g1n vbn vss pga_slice
XS1F_008 outp outn g1p g1n vbn vss pga_slice
XS1F_009 outp outn g1p g1n vbn vss pga_slice
XS1F_010 outp outn g1p g1n vbn vss pga_slice
XS1F_011 outp outn g1p g1n vbn vss pga_slice
XS1F_012 outp outn g1p g1n vbn vss pga_slice
XS1F_013 outp outn g1p g1n vbn vss pga_slice
XS1F_014 outp outn g1p g1n vbn vss pga_slice
XS1F_015 outp outn g1p g1n vbn vss pga_slice
XS1F_016 outp outn g1p g1n vbn vss pga_slice
XS1F_017 outp outn g1p g1n vbn vss pga_slice
XS1F_018 outp outn g1p g1n vbn vss pga_slice
XS1F_019 outp outn g1p g1n vbn vss pga_slice
XS1F_020 outp outn g1p g1n vbn vss pga_slice
XS1F_021 outp outn g1p g1n vbn vss pga_slice
XS1F_022 outp outn g1p g1n vbn vss pga_slice
XS1F_023 outp outn g1p g1n vbn vss pga_slice
XS1F_024 outp outn g1p g1n vbn vss pga_slice
XS1F_025 outp outn g1p g1n vbn vss pga_slice
XS1F_026 outp outn g1p g1n vbn vss pga_slice
XS1F_027 outp outn g1p g1n vbn vss pga_slice
XS1F_028 outp outn g1p g1n vbn vss pga_slice
XS1F_029 outp outn g1p g1n vbn vss pga_slice
XS1F_030 outp outn g1p g1n vbn vss pga_slice
XS1F_031 outp outn g1p g1n vbn vss pga_slice
XS1F_032 outp outn g1p g1n vbn vss pga_slice
XS1F_033 outp outn g1p g1n vbn vss pga_slice
XS1F_034 outp outn g1p g1n vbn vss pga_slice
XS1F_035 outp outn g1p g1n vbn vss pga_slice
XS1F_036 outp outn g1p g1n vbn vss pga_slice
XS1F_037 outp outn g1p g1n vbn vss pga_slice
XS1F_038 outp outn g1p g1n vbn vss pga_slice
XS1F_039 outp outn g1p g1n vbn vss pga_slice
XS1F_040 outp outn g1p g1n vbn vss pga_slice
XS1F_041 outp outn g1p g1n vbn vss pga_slice
XS1F_042 outp outn g1p g1n vbn vss pga_slice
XS1F_043 outp outn g1p g1n vbn vss pga_slice
XS1F_044 outp outn g1p g1n vbn vss pga_slice
XS1F_045 outp outn g1p g1n vbn vss pga_slice
XS1F_046 outp outn g1p g1n vbn vss pga_slice
XS1F_047 outp outn g1p g1n vbn vss pga_slice
XS1F_048 outp outn g1p g1n vbn vss pga_slice
XS1F_049 outp outn g1p g1n vbn vss pga_slice
XS1F_050 outp outn g1p g1n vbn vss pga_slice
XS1F_051 outp outn g1p g1n vbn vss pga_slice
XS1F_052 outp outn g1p g1n vbn vss pga_slice
XS1F_053 outp outn g1p g1n vbn vss pga_slice
XS1F_054 outp outn g1p g1n vbn vss pga_slice
XS1F_055 outp outn g1p g1n vbn vss pga_slice
XS1F_056 outp outn g1p g1n vbn vss pga_slice
XS1F_057 outp outn g1p g1n vbn vss pga_slice
XS1F_058 outp outn g1p g1n vbn vss pga_slice
XS1F_059 outp outn g1p g1n vbn vss pga_slice
XS1F_060 outp outn g1p g1n vbn vss pga_slice
XS1F_061 outp outn g1p g1n vbn vss pga_slice
XS1F_062 outp outn g1p g1n vbn vss pga_slice
XS1F_063 outp outn g1p g1n vbn vss pga_slice
XS1F_064 outp outn g1p g1n vbn vss pga_slice
XS1F_065 outp outn g1p g1n vbn vss pga_slice
XS1F_066 outp outn g1p g1n vbn vss pga_slice
XS10_001 outp outn g1p g1n t1_0 vss pga_slice
XS10_002 outp outn g1p g1n t1_0 vss pga_slice
XS10_003 outp outn g1p g1n t1_0 vss pga_slice
XS10_004 outp outn g1p g1n t1_0 vss pga_slice
XS10_005 outp outn g1p g1n t1_0 vss pga_slice
XS10_006 outp outn g1p g1n t1_0 vss pga_slice
XS10_007 outp outn g1p g1n t1_0 vss pga_slice
XS10_008 outp outn g1p g1n t1_0 vss pga_slice
XS10_009 outp outn g1p g1n t1_0 vss pga_slice
XS10_010 outp outn g1p g1n t1_0 vss pga_slice
XS10_011 outp outn g1p g1n t1_0 vss pga_slice
XS11_001 outp outn g1p g1n t1_1 vss pga_slice
XS11_002 outp outn g1p g1n t1_1 vss pga_slice
XS11_003 outp outn g1p g1n t1_1 vss pga_slice
XS11_004 outp outn g1p g1n t1_1 vss pga_slice
XS11_005 outp outn g1p g1n t1_1 vss pga_slice
XS11_006 outp outn g1p g1n t1_1 vss pga_slice
XS11_007 outp outn g1p g1n t1_1 vss pga_slice
XS11_008 outp outn g1p g1n t1_1 vss pga_slice
XS11_009 outp outn g1p g1n t1_1 vss pga_slice
XS11_010 outp outn g1p g1n t1_1 vss pga_slice
XS11_011 outp outn g1p g1n t1_1 vss pga_slice
XS11_012 outp outn g1p g1n t1_1 vss pga_slice
XS11_013 outp outn g1p g1n t1_1 vss pga_slice
XS11_014 outp outn g1p g1n t1_1 vss pga_slice
XS11_015 outp outn g1p g1n t1_1 vss pga_slice
XS11_016 outp outn g1p g1n t1_1 vss pga_slice
XS11_017 outp outn g1p g1n t1_1 vss pga_slice
XS11_018 outp outn g1p g1n t1_1 vss pga_slice
XS11_019 outp outn g1p g1n t1_1 vss pga_slice
XS11_020 outp outn g1p g1n t1_1 vss pga_slice
XS11_021 outp outn g1p g1n t1_1 vss pga_slice
XS11_022 outp outn g1p g1n t1_1 vss pga_slice
XS12_001 outp outn g1p g1n t1_2 vss pga_slice
XS12_002 outp outn g1p g1n t1_2 vss pga_slice
XS12_003 outp outn g1p g1n t1_2 vss pga_slice
XS12_004 outp outn g1p g1n t1_2 vss pga_slice
XS12_005 outp outn g1p g1n t1_2 vss pga_slice
XS12_006 outp outn g1p g1n t1_2 vss pga_slice
XS12_007 outp outn g1p g1n t1_2 vss pga_slice
XS12_008 outp outn g1p g1n t1_2 vss pga_slice
XS12_009 outp outn g1p g1n t1_2 vss pga_slice
XS12_010 outp outn g1p g1n t1_2 vss pga_slice
XS12_011 outp outn g1p g1n t1_2 vss pga_slice
XS12_012 outp outn g1p g1n t1_2 vss pga_slice
XS12_013 outp outn g1p g1n t1_2 vss pga_slice
XS12_014 outp outn g1p g1n t1_2 vss pga_slice
XS12_015 outp outn g1p g1n t1_2 vss pga_slice
XS12_016 outp outn g1p g1n t1_2 vss pga_slice
XS12_017 outp outn g1p g1n t1_2 vss pga_slice
XS12_018 outp outn g1p g1n t1_2 vss pga_slice
XS12_019 outp outn g1p g1n t1_2 vss pga_slice
XS12_020 outp outn g1p g1n t1_2 vss pga_slice
XS12_021 outp outn g1p g1n t1_2 vss pga_slice
XS12_022 outp outn g1p g1n t1_2 vss pga_slice
XS12_023 outp outn g1p g1n t1_2 vss pga_slice
XS12_024 outp outn g1p g1n t1_2 vss pga_slice
XS12_025 outp outn g1p g1n t1_2 vss pga_slice
XS12_026 outp outn g1p g1n t1_2 vss pga_slice
XS12_027 outp outn g1p g1n t1_2 vss pga_slice
XS12_028 outp outn g1p g1n t1_2 vss pga_slice
XS12_029 outp outn g1p g1n t1_2 vss pga_slice
XS12_030 outp outn g1p g1n t1_2 vss pga_slice
XS12_031 outp outn g1p g1n t1_2 vss pga_slice
XS12_032 outp outn g1p g1n t1_2 vss pga_slice
XS12_033 outp outn g1p g1n t1_2 vss pga_slice
XS12_034 outp outn g1p g1n t1_2 vss pga_slice
XS12_035 outp outn g1p g1n t1_2 vss pga_slice
XS12_036 outp outn g1p g1n t1_2 vss pga_slice
XS12_037 outp outn g1p g1n t1_2 vss pga_slice
XS12_038 outp outn g1p g1n t1_2 vss pga_slice
XS12_039 outp outn g1p g1n t1_2 vss pga_slice
XS12_040 outp outn g1p g1n t1_2 vss pga_slice
XS12_041 outp outn g1p g1n t1_2 vss pga_slice
XS12_042 outp outn g1p g1n t1_2 vss pga_slice
XS12_043 outp outn g1p g1n t1_2 vss pga_slice
XS12_044 outp outn g1p g1n t1_2 vss pga_slice
XS13_001 outp outn g1p g1n t1_3 vss pga_slice
XS13_002 outp outn g1p g1n t1_3 vss pga_slice
XS13_003 outp outn g1p g1n t1_3 vss pga_slice
XS13_004 outp outn g1p g1n t1_3 vss pga_slice
XS13_005 outp outn g1p g1n t1_3 vss pga_slice
XS13_006 outp outn g1p g1n t1_3 vss pga_slice
XS13_007 outp outn g1p g1n t1_3 vss pga_slice
XS13_008 outp outn g1p g1n t1_3 vss pga_slice
XS13_009 outp outn g1p g1n t1_3 vss pga_slice
XS13_010 outp outn g1p g1n t1_3 vss pga_slice
XS13_011 outp outn g1p g1n t1_3 vss pga_slice
XS13_012 outp outn g1p g1n t1_3 vss pga_slice
XS13_013 outp outn g1p g1n t1_3 vss pga_slice
XS13_014 outp outn g1p g1n t1_3 vss pga_slice
XS13_015 outp outn g1p g1n t1_3 vss pga_slice
XS13_016 outp outn g1p g1n t1_3 vss pga_slice
XS13_017 outp outn g1p g1n t1_3 vss pga_slice
XS13_018 outp outn g1p g1n t1_3 vss pga_slice
XS13_019 outp outn g1p g1n t1_3 vss pga_slice
XS13_020 outp outn g1p g1n t1_3 vss pga_slice
XS13_021 outp outn g1p g1n t1_3 vss pga_slice
XS13_022 outp outn g1p g1n t1_3 vss pga_slice
XS13_023 outp outn g1p g1n t1_3 vss pga_slice
XS13_024 outp outn g1p g1n t1_3 vss pga_slice
XS13_025 outp outn g1p g1n t1_3 vss pga_slice
XS13_026 outp outn g1p g1n t1_3 vss pga_slice
XS13_027 outp outn g1p g1n t1_3 vss pga_slice
XS13_028 outp outn g1p g1n t1_3 vss pga_slice
XS13_029 outp outn g1p g1n t1_3 vss pga_slice
XS13_030 outp outn g1p g1n t1_3 vss pga_slice
XS13_031 outp outn g1p g1n t1_3 vss pga_slice
XS13_032 outp outn g1p g1n t1_3 vss pga_slice
XS13_033 outp outn g1p g1n t1_3 vss pga_slice
XS13_034 outp outn g1p g1n t1_3 vss pga_slice
XS13_035 outp outn g1p g1n t1_3 vss pga_slice
XS13_036 outp outn g1p g1n t1_3 vss pga_slice
XS13_037 outp outn g1p g1n t1_3 vss pga_slice
XS13_038 outp outn g1p g1n t1_3 vss pga_slice
XS13_039 outp outn g1p g1n t1_3 vss pga_slice
XS13_040 outp outn g1p g1n t1_3 vss pga_slice
XS13_041 outp outn g1p g1n t1_3 vss pga_slice
XS13_042 outp outn g1p g1n t1_3 vss pga_slice
XS13_043 outp outn g1p g1n t1_3 vss pga_slice
XS13_044 outp outn g1p g1n t1_3 vss pga_slice
XS13_045 outp outn g1p g1n t1_3 vss pga_slice
XS13_046 outp outn g1p g1n t1_3 vss pga_slice
XS13_047 outp outn g1p g1n t1_3 vss pga_slice
XS13_048 outp outn g1p g1n t1_3 vss pga_slice
XS13_049 outp outn g1p g1n t1_3 vss pga_slice
XS13_050 outp outn g1p g1n t1_3 vss pga_slice
XS13_051 outp outn g1p g1n t1_3 vss pga_slice
XS13_052 outp outn g1p g1n t1_3 vss pga_slice
XS13_053 outp outn g1p g1n t1_3 vss pga_slice
XS13_054 outp outn g1p g1n t1_3 vss pga_slice
XS13_055 outp outn g1p g1n t1_3 vss pga_slice
XS13_056 outp outn g1p g1n t1_3 vss pga_slice
XS13_057 outp outn g1p g1n t1_3 vss pga_slice
XS13_058 outp outn g1p g1n t1_3 vss pga_slice
XS13_059 outp outn g1p g1n t1_3 vss pga_slice
XS13_060 outp outn g1p g1n t1_3 vss pga_slice
XS13_061 outp outn g1p g1n t1_3 vss pga_slice
XS13_062 outp outn g1p g1n t1_3 vss pga_slice
XS13_063 outp outn g1p g1n t1_3 vss pga_slice
XS13_064 outp outn g1p g1n t1_3 vss pga_slice
XS13_065 outp outn g1p g1n t1_3 vss pga_slice
XS13_066 outp outn g1p g1n t1_3 vss pga_slice
XS13_067 outp outn g1p g1n t1_3 vss pga_slice
XS13_068 outp outn g1p g1n t1_3 vss pga_slice
XS13_069 outp outn g1p g1n t1_3 vss pga_slice
XS13_070 outp outn g1p g1n t1_3 vss pga_slice
XS13_071 outp outn g1p g1n t1_3 vss pga_slice
XS13_072 outp outn g1p g1n t1_3 vss pga_slice
XS13_073 outp outn g1p g1n t1_3 vss pga_slice
XS13_074 outp outn g1p g1n t1_3 vss pga_slice
XS13_075 outp outn g1p g1n t1_3 vss pga_slice
XS13_076 outp outn g1p g1n t1_3 vss pga_slice
XS13_077 outp outn g1p g1n t1_3 vss pga_slice
XS13_078 outp outn g1p g1n t1_3 vss pga_slice
XS13_079 outp outn g1p g1n t1_3 vss pga_slice
XS13_080 outp outn g1p g1n t1_3 vss pga_slice
XS13_081 outp outn g1p g1n t1_3 vss pga_slice
XS13_082 outp outn g1p g1n t1_3 vss pga_slice
XS13_083 outp outn g1p g1n t1_3 vss pga_slice
XS13_084 outp outn g1p g1n t1_3 vss pga_slice
XS13_085 outp outn g1p g1n t1_3 vss pga_slice
XS13_086 outp outn g1p g1n t1_3 vss pga_slice
XS13_087 outp outn g1p g1n t1_3 vss pga_slice
XS13_088 outp outn g1p g1n t1_3 vss pga_slice
XS2F_001 outp outn g2p g2n vbn vss pga_slice
XS2F_002 outp outn g2p g2n vbn vss pga_slice
XS2F_003 outp outn g2p g2n vbn vss pga_slice
XS2F_004 outp outn g2p g2n vbn vss pga_slice
XS2F_005 outp outn g2p g2n vbn vss pga_slice
XS2F_006 outp outn g2p g2n vbn vss pga_slice
XS2F_007 outp outn g2p g2n vbn vss pga_slice
XS2F_008 outp outn g2p g2n vbn vss pga_slice
XS2F_009 outp outn g2p g2n vbn vss pga_slice
XS2F_010 outp outn g2p g2n vbn vss pga_slice
XS2F_011 outp outn g2p g2n vbn vss pga_slice
XS2F_012 outp outn g2p g2n vbn vss pga_slice
XS2F_013 outp outn g2p g2n vbn vss pga_slice
XS2F_014 outp outn g2p g2n vbn vss pga_slice
XS2F_015 outp outn g2p g2n vbn vss pga_slice
XS2F_016 outp outn g2p g2n vbn vss pga_slice
XS2F_017 outp outn g2p g2n vbn vss pga_slice
XS2F_018 outp outn g2p g2n vbn vss pga_slice
XS20_001 outp outn g2p g2n t2_0 vss pga_slice
XS20_002 outp outn g2p g2n t2_0 vss pga_slice
XS20_003 outp outn g2p g2n t2_0 vss pga_slice
XS21_001 outp outn g2p g2n t2_1 vss pga_slice
XS21_002 outp outn g2p g2n t2_1 vss pga_slice
XS21_003 outp outn g2p g2n t2_1 vss pga_slice
XS21_004 outp outn g2p g2n t2_1 vss pga_slice
XS21_005 outp outn g2p g2n t2_1 vss pga_slice
XS21_006 outp outn g2p g2n t2_1 vss pga_slice
XS22_001 outp outn g2p g2n t2_2 vss pga_slice
XS22_002 outp outn g2p g2n t2_2 vss pga_slice
XS22_003 outp outn g2p g2n t2_2 vss pga_slice
XS22_004 outp outn g2p g2n t2_2 vss pga_slice
XS22_005 outp outn g2p g2n t2_2 vss pga_slice
XS22_006 outp outn g2p g2n t2_2 vss pga_slice
XS22_007 outp outn g2p g2n t2_2 vss pga_slice
XS22_008 outp outn g2p g2n t2_2 vss pga_slice
XS22_009 outp outn g2p g2n t2_2 vss pga_slice
XS22_010 outp outn g2p g2n t2_2 vss pga_slice
XS22_011 outp outn g2p g2n t2_2 vss pga_slice
XS22_012 outp outn g2p g2n t2_2 vss pga_slice
XS23_001 outp outn g2p g2n t2_3 vss pga_slice
XS23_002 outp outn g2p g2n t2_3 vss pga_slice
XS23_003 outp outn g2p g2n t2_3 vss pga_slice
XS23_004 outp outn g2p g2n t2_3 vss pga_slice
XS23_005 outp outn g2p g2n t2_3 vss pga_slice
XS23_006 outp outn g2p g2n t2_3 vss pga_slice
XS23_007 outp outn g2p g2n t2_3 vss pga_slice
XS23_008 outp outn g2p g2n t2_3 vss pga_slice
XS23_009 outp outn g2p g2n t2_3 vss pga_slice
XS23_010 outp outn g2p g2n t2_3 vss pga_slice
XS23_011 outp outn g2p g2n t2_3 vss pga_slice
XS23_012 outp outn g2p g2n t2_3 vss pga_slice
XS23_013 outp outn g2p g2n t2_3 vss pga_slice
XS23_014 outp outn g2p g2n t2_3 vss pga_slice
XS23_015 outp outn g2p g2n t2_3 vss pga_slice
XS23_016 outp outn g2p g2n t2_3 vss pga_slice
XS23_017 outp outn g2p g2n t2_3 vss pga_slice
XS23_018 outp outn g2p g2n t2_3 vss pga_slice
XS23_019 outp outn g2p g2n t2_3 vss pga_slice
XS23_020 outp outn g2p g2n t2_3 vss pga_slice
XS23_021 outp outn g2p g2n t2_3 vss pga_slice
XS23_022 outp outn g2p g2n t2_3 vss pga_slice
XS23_023 outp outn g2p g2n t2_3 vss pga_slice
XS23_024 outp outn g2p g2n t2_3 vss pga_slice
.ends

* expanding   symbol:  pga_slice.sym # of pins=6
** sym_path: xschem/pga_slice.sym
** sch_path: xschem/pga_slice.sch
.subckt pga_slice outp outn gp gn tg vss
*.PININFO outp:B outn:B gp:B gn:B tg:B vss:B
XMA outn gp source vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.02 nf=1 ad=0.1479 as=0.2958 pd=1.31 ps=2.62 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMB outp gn source vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.02 nf=1 ad=0.1479 as=0.2958 pd=1.31 ps=2.62 nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=2 m=2
XMT source tg vss vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.51 nf=1 ad=0.07395 as=0.1479 pd=0.8 ps=1.6 nrd='0.29 / W' nrs='0.29 / W' sa=0
+ sb=0 sd=0 mult=2 m=2
.ends

