# RF switch with 65 series fingers, one past the most
name switch_many_fingers
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 65}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
