# Ladder of odd finger and body counts with two dummies
name ladder_odd
primitive ladder
ring none
rows 1
dummies 2
unit {device rppd w 0.5 l 1.5 bodies 3}
bypass_n {device sg13_lv_nmos w 0.5 l 0.13 fingers 5}
bypass_p {device sg13_lv_pmos w 1.0 l 0.13 fingers 5}
