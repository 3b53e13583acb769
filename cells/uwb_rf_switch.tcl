# Carrier switch of the gate-drive group, inside the group's p-tap ring,
# as high as the row cells so that it stands at the end of a row
name uwb_rf_switch
primitive rf_switch
ring none
rows 1
dummies 1
height 5.66
series {device sg13_lv_nmos w 3.0 l 0.13 fingers 16}
shunt {device sg13_lv_nmos w 3.0 l 0.13 fingers 8}
