# RF switch with a key of no meaning
name switch_unknown_key
primitive rf_switch
ring none
rows 1
dummies 1
gate_ring both
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
