# Gate resistor of the shunt switch. Its bypass gates are half the series
# ones for the switch's half width, and its unit of two 1.15 um bodies,
# 1.8 times the series unit, matches the series edge at code 7.
name uwb_ladder_shunt
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 1.15 bodies 2}
bypass_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 10}
bypass_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 10}
