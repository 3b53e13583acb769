# Plain inverter for the resistor code complements of the gate drive
name uwb_inverter_plain
primitive delay_cell
ring none
bias rails
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 1}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 1}
    }
}
