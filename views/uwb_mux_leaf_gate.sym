v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_mux_leaf_gate.tcl; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=in}
T {a} -55 -34 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b dir=in}
T {b} -55 -14 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=s dir=in}
T {s} -55 6 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sb dir=in}
T {sb} -55 26 0 0 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=out}
T {y} 55 -34 0 1 0.2 0.2 {}
L 7 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {vdd} 4 -48 0 0 0.2 0.2 {}
L 7 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} 4 36 0 0 0.2 0.2 {}
T {@symname} -55 -66 0 0 0.25 0.25 {}
T {@name} -55 54 0 0 0.25 0.25 {}
