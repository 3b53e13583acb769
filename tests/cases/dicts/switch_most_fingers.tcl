# RF switch with 64 series fingers, the most
name switch_most_fingers
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 64}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
