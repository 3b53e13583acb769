* a short MOS card
.subckt bad a g b vss
X1 a g b sg13_lv_nmos
.ends bad
