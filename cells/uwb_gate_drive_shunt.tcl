# Shunt gate driver: four plain stages after the input inverter, for the inverted pulse
name uwb_gate_drive_shunt
primitive delay_cell
ring none
bias rails
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 2}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 2}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 6}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 6}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 12}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 12}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 20}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 20}
    }
}
