# RF switch without dummies
name switch_no_dummies
primitive rf_switch
ring none
rows 1
dummies 0
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
