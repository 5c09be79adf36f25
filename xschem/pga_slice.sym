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
L 4 60 0 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=outp dir=inout}
L 4 -80 20 -60 20 {}
T {outp} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outn dir=inout}
L 4 -80 40 -60 40 {}
T {outn} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=gp dir=inout}
L 4 -80 60 -60 60 {}
T {gp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=gn dir=inout}
L 4 -80 80 -60 80 {}
T {gn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tg dir=inout}
L 4 -80 100 -60 100 {}
T {tg} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.2 0.2 {}
T {@symname} -55 145 0 0 0.25 0.25 {}
T {@name} -55 -25 0 0 0.25 0.25 {}
