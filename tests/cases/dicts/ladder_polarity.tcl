# Ladder with an NMOS in the PMOS bypass group
name ladder_polarity
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 2.4 bodies 1}
bypass_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 8}
bypass_p {device sg13_lv_nmos w 1.5 l 0.13 fingers 8}
