* other_card, extracted by Magic, written by hand
.subckt other_card in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
M1 out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends other_card
