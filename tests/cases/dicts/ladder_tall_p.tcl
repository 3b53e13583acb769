# Ladder with the widest PMOS over the narrowest contacted NMOS
name ladder_tall_p
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.75 l 2.0 bodies 2}
bypass_n {device sg13_lv_nmos w 0.3 l 0.15 fingers 3}
bypass_p {device sg13_lv_pmos w 2.0 l 0.15 fingers 3}
