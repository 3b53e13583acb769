# RF switch at the least series width for 1 um buses
name switch_least_buses
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 2.34 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 0.5 l 0.13 fingers 8}
