* short_card, extracted by Magic, written by hand
.subckt short_card in out vdd vss
X0 out in vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
.ends short_card
