* two fingers of one device with drain and source swapped and unequal areas
.subckt swapped a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=0.75u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=2u w=0.75u l=0.13u pre_layout=0
Cw0 a vss 1e-15
.ends swapped
