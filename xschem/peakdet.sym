v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vb dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=vbn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -36 0 0 0.2 0.2 {}
T {vb} -55 -6 0 0 0.2 0.2 {}
T {vbn} -55 24 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {vdd} -8 -55 0 0 0.2 0.2 {}
T {vss} -8 43 0 0 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
