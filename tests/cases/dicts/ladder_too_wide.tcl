# Ladder bypass rows 5 nm too wide for the cell height
name ladder_too_wide
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 2.4 bodies 1}
bypass_n {device sg13_lv_nmos w 1.0 l 0.13 fingers 8}
bypass_p {device sg13_lv_pmos w 1.375 l 0.13 fingers 8}
