# Gate resistor of the series switch, sized in the gate drive study
name uwb_ladder_series
primitive ladder
ring none
rows 1
dummies 1
unit {device rppd w 0.5 l 1.3 bodies 1}
bypass_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 20}
bypass_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 20}
