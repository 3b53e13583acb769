# Switch with a height under the one it takes
name switch_low
primitive rf_switch
ring none
rows 1
dummies 1
height 4.0
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
