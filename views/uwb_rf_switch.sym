v {xschem version=3.4.7 file_version=1.2 written by tupra from cells/uwb_rf_switch.tcl; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rfin dir=in}
T {rfin} -55 -24 0 0 0.2 0.2 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=rfout dir=out}
T {rfout} 55 -24 0 1 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=gs dir=in}
T {gs} -55 -4 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gsh dir=in}
T {gsh} -55 16 0 0 0.2 0.2 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 4 26 0 0 0.2 0.2 {}
T {@symname} -55 -56 0 0 0.25 0.25 {}
T {@name} -55 44 0 0 0.25 0.25 {}
