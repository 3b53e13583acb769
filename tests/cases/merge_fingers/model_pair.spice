* two fingers of one NMOS, swapped, with unequal junctions
.subckt pair d g s b
X1 d g s b sg13_lv_nmos ad=0.3p pd=2.2u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X2 s g d b sg13_lv_nmos ad=0.9p pd=4.6u as=0.2p ps=1.6u w=0.75u l=0.13u pre_layout=0
.ends pair
