# Series gate driver: three plain stages after the input inverter
name uwb_gate_drive_series
primitive delay_cell
ring none
bias rails
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 4}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 4}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 14}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 14}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 40}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 40}
    }
}
