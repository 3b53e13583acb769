# Plain stage that keeps a starving NMOS but no starving PMOS
name plain_one_starving
primitive delay_cell
ring none
bias rails
rows 1
dummies 1
stages {
    {
        inverter_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 2}
        inverter_p {device sg13_lv_pmos w 1.5 l 0.13 fingers 2}
        starving_n {device sg13_lv_nmos w 0.75 l 0.13 fingers 8}
    }
}
