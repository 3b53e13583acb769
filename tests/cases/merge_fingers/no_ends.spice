* no .ends
.subckt bad a g b vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u
