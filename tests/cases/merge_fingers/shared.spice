* an inverter of two fingers a side, its output net shared by both groups
.subckt shared in out vdd vss
X1 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X2 vdd in out vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X3 vss in out vss sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.7501u l=0.13u pre_layout=0
Xr1 in mid vss rppd l=8.62u w=0.5u
Rfloat0 mid 0 1e15
Cw0 out vss 2.5e-15
.ends shared
