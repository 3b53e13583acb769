# Ladder bypass rows as wide as the cell height holds, with the most fingers
name ladder_widest
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 1.0 l 1.0 bodies 4}
bypass_n {device sg13_lv_nmos w 1.0 l 0.13 fingers 32}
bypass_p {device sg13_lv_pmos w 1.37 l 0.13 fingers 32}
