# Delay unit of the uwb_timing delay line, placed inside the group ring
name uwb_delay_cell
primitive delay_cell
ring none
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.5 l 0.13 fingers 2}
        inverter_p {device sg13_lv_pmos w 1.0 l 0.13 fingers 2}
        starving_n {device sg13_lv_nmos w 0.5 l 0.13 fingers 8}
        starving_p {device sg13_lv_pmos w 1.0 l 0.13 fingers 8}
    }
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 2}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 2}
        starving_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 8}
        starving_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 8}
    }
}
