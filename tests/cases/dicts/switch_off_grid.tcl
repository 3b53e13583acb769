# RF switch with a series width off the grid
name switch_off_grid
primitive rf_switch
ring none
rows 1
dummies 1
series {device sg13_lv_nmos w 3.002 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
