# Plain stage with bias pins, which no device would take
name plain_bias_pins
primitive delay_cell
ring none
bias pins
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 2}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 2}
    }
}
