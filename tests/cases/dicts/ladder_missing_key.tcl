# Ladder without its NMOS bypass group
name ladder_missing_key
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 2.4 bodies 1}
bypass_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 8}
