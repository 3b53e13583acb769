* half_parameter, extracted by Magic, written by hand
.subckt half_parameter in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w= l=0.13u pre_layout=0
.ends half_parameter
