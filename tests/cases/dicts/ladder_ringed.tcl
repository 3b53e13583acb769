# Ladder in its own ptap ring
name ladder_ringed
primitive ladder
ring {type ptap width 0.5 sides {s n}}
rows 1
dummies 1
unit {device rppd w 0.5 l 2.4 bodies 4}
bypass_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 12}
bypass_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 12}
