# Stand-alone delay unit in its own guard ring, for the ring rule
name uwb_delay_cell_ringed
primitive delay_cell
ring {type ptap width 0.3 sides {n e s w}}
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
