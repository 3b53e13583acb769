# RF switch in an ntap ring
name switch_ntap_ring
primitive rf_switch
ring {type ntap width 0.3 sides {n e s w}}
rows 1
dummies 1
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
