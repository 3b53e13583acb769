v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 190 {}
L 4 80 190 -80 190 {}
L 4 -80 190 -80 -120 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=din dir=in}
T {din} -75 -94 0 0 0.2 0.2 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=trim[2] dir=in}
T {trim[2]} -75 -74 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=trim[1] dir=in}
T {trim[1]} -75 -54 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim[0] dir=in}
T {trim[0]} -75 -34 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sel1[2] dir=in}
T {sel1[2]} -75 -14 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=sel1[1] dir=in}
T {sel1[1]} -75 6 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=sel1[0] dir=in}
T {sel1[0]} -75 26 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sel2[2] dir=in}
T {sel2[2]} -75 46 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=sel2[1] dir=in}
T {sel2[1]} -75 66 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=sel2[0] dir=in}
T {sel2[0]} -75 86 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=rsel[2] dir=in}
T {rsel[2]} -75 106 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=rsel[1] dir=in}
T {rsel[1]} -75 126 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=rsel[0] dir=in}
T {rsel[0]} -75 146 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=rfin dir=in}
T {rfin} -75 166 0 0 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=pulse dir=out}
T {pulse} 75 -94 0 1 0.2 0.2 {}
L 7 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=rfout dir=out}
T {rfout} 75 166 0 1 0.2 0.2 {}
L 7 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} 4 -118 0 0 0.2 0.2 {}
L 7 0 190 0 210 {}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout}
T {vss} 4 176 0 0 0.2 0.2 {}
T {@symname} -75 -136 0 0 0.25 0.25 {}
T {@name} -75 194 0 0 0.25 0.25 {}
