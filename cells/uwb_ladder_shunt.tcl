# Gate resistor of the shunt switch, twice the series unit for the switch's
# half width; the sizes wait on the edge study
name uwb_ladder_shunt
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 2.4 bodies 2}
bypass_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 4}
bypass_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 4}
