# Ladder of the least sizes, without dummies
name ladder_narrow
primitive ladder
ring none
rows 1
dummies 0
unit {device rppd w 0.5 l 0.5 bodies 3}
bypass_n {device sg13_lv_nmos w 0.15 l 0.13 fingers 2}
bypass_p {device sg13_lv_pmos w 0.15 l 0.13 fingers 2}
