v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_ladder_series.tcl; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=a dir=in}
T {a} -55 -64 0 0 0.2 0.2 {}
L 7 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=y dir=out}
T {y} 55 -64 0 1 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b0 dir=in}
T {b0} -55 -44 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b1 dir=in}
T {b1} -55 -24 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b2 dir=in}
T {b2} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b0b dir=in}
T {b0b} -55 16 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b1b dir=in}
T {b1b} -55 36 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=b2b dir=in}
T {b2b} -55 56 0 0 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 4 -78 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 4 66 0 0 0.2 0.2 {}
T {@symname} -55 -96 0 0 0.25 0.25 {}
T {@name} -55 84 0 0 0.25 0.25 {}
