* known, extracted by Magic, written by hand
.subckt spare a b vss
X0 a b vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X1 b a vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
.ends spare
.subckt known in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X3 vss vss out vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
x5 vdd in out vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u
+ w=1.5u l=0.13u pre_layout=0
X6 in mid vss rppd w=0.5u l=4u b=0
Rfloat0 mid 0 1e15
R1 mid 0 1e15
Cw0 out vss 2.5e-15
C1 in out 1.2e-16
.ends known
