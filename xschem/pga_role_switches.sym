v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=inout}
L 4 -80 20 -60 20 {}
T {inp} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=inout}
L 4 -80 40 -60 40 {}
T {inn} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outp dir=inout}
L 4 -80 60 -60 60 {}
T {outp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=outn dir=inout}
L 4 -80 80 -60 80 {}
T {outn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=g1p dir=inout}
L 4 -80 100 -60 100 {}
T {g1p} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=g1n dir=inout}
L 4 -80 120 -60 120 {}
T {g1n} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=g2p dir=inout}
L 4 -80 140 -60 140 {}
T {g2p} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=g2n dir=inout}
L 4 -80 160 -60 160 {}
T {g2n} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=s dir=inout}
L 4 -80 180 -60 180 {}
T {s} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=sb dir=inout}
L 4 -80 200 -60 200 {}
T {sb} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vdd dir=inout}
L 4 -80 220 -60 220 {}
T {vdd} -55 214 0 0 0.2 0.2 {}
T {@symname} -55 245 0 0 0.25 0.25 {}
T {@name} -55 -25 0 0 0.25 0.25 {}
