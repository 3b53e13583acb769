v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_inverter_plain.tcl; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
T {in} -55 -14 0 0 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
T {out} 55 -14 0 1 0.2 0.2 {}
L 7 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
T {vdd} 4 -28 0 0 0.2 0.2 {}
L 7 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vss} 4 16 0 0 0.2 0.2 {}
T {@symname} -55 -46 0 0 0.25 0.25 {}
T {@name} -55 34 0 0 0.25 0.25 {}
