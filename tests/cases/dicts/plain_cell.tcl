# Clean dict of two plain inverter stages, as a gate driver
name plain_cell
primitive delay_cell
ring none
bias rails
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 3}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 3}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 8}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 8}
    }
}
