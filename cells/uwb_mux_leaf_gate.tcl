# Mux leaf of the AND gate, its always-on copies and the hold
name uwb_mux_leaf_gate
primitive mux_leaf
ring none
rows 1
dummies 1
n {device sg13_lv_nmos w 0.3 l 0.13 fingers 2}
p {device sg13_lv_pmos w 0.6 l 0.13 fingers 2}
