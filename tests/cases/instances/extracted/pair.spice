* pair, extracted by Magic, written by hand
.subckt pair in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X1 out in vdd vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
Cw0 out vss 2.5e-15
.ends pair
