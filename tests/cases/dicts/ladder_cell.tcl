# Clean ladder of two bodies a unit
name ladder_cell
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.6 l 1.8 bodies 2}
bypass_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 4}
bypass_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 4}
