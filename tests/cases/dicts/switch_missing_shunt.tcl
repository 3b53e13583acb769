# RF switch without its shunt group
name switch_missing_shunt
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
