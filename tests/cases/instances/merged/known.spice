* known, extracted by Magic, parallel fingers merged by hand
.subckt known in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0 m=3
X3 vss vss out vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=0.3975p pd=2.78u as=0.3975p ps=2.78u w=1.5u l=0.13u pre_layout=0 m=2
X6 in mid vss rppd w=0.5u l=4u b=0
Rfloat0 mid 0 1e15
Cw0 out vss 2.5e-15
.ends known
