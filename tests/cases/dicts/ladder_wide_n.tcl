# Ladder NMOS rows 5 nm too wide for the n-well's height
name ladder_wide_n
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 2.4 bodies 1}
bypass_n {device sg13_lv_nmos w 1.255 l 0.13 fingers 4}
bypass_p {device sg13_lv_pmos w 0.6 l 0.13 fingers 4}
