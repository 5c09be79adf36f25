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
L 4 60 0 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
L 4 -80 20 -60 20 {}
T {ibias} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=inout}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vdd} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.2 0.2 {}
T {@symname} -55 105 0 0 0.25 0.25 {}
T {@name} -55 -25 0 0 0.25 0.25 {}
