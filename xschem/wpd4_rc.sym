v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=com dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=lane1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=lane2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=lane3 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=lane4 dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {com} -55 -6 0 0 0.2 0.2 {}
T {lane1} 55 -66 0 1 0.2 0.2 {}
T {lane2} 55 -26 0 1 0.2 0.2 {}
T {lane3} 55 14 0 1 0.2 0.2 {}
T {lane4} 55 54 0 1 0.2 0.2 {}
T {vss} -8 64 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
