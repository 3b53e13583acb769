# RF switch whose series width leaves buses just under 1 um
name switch_low_buses
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 2.335 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 0.5 l 0.13 fingers 8}
