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
L 4 60 0 60 280 {}
L 4 60 280 -60 280 {}
L 4 -60 280 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=inout}
L 4 -80 60 -60 60 {}
T {inp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=inout}
L 4 -80 80 -60 80 {}
T {inn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=outp dir=inout}
L 4 -80 100 -60 100 {}
T {outp} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=outn dir=inout}
L 4 -80 120 -60 120 {}
T {outn} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=g4 dir=inout}
L 4 -80 140 -60 140 {}
T {g4} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=g3 dir=inout}
L 4 -80 160 -60 160 {}
T {g3} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=g2 dir=inout}
L 4 -80 180 -60 180 {}
T {g2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=g1 dir=inout}
L 4 -80 200 -60 200 {}
T {g1} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=g0 dir=inout}
L 4 -80 220 -60 220 {}
T {g0} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vcm dir=inout}
L 4 -80 240 -60 240 {}
T {vcm} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=ibias dir=inout}
L 4 -80 260 -60 260 {}
T {ibias} -55 254 0 0 0.2 0.2 {}
T {@symname} -55 285 0 0 0.25 0.25 {}
T {@name} -55 -25 0 0 0.25 0.25 {}
