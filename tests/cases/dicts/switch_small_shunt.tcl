# RF switch with one shunt finger of the least width
name switch_small_shunt
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 0.15 l 0.13 fingers 1}
