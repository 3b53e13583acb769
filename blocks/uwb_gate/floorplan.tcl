# Floorplan of uwb_gate: gate drive, ladders and RF switch in one ring
name uwb_gate

# The series path stands in the first row: the input inverter, the series
# driver abutted on its output, the series ladder abutted on the driver, and
# the switch, so that the series gate net stays short. The mirrored second
# row holds the shunt driver over the input inverter, the shunt ladder and
# the three code inverters, kept apart by gaps since abutted inverters join
# out to in. The driver outputs reach the ladders by abutment and carry no
# label.
groups {
    drive {
        at {0.57 0.57}
        ring {type ptap width 0.3 sides {n e s w}}
        rows {
            {
                input uwb_inverter_plain
                drive_series uwb_gate_drive_series
                ladder_series uwb_ladder_series
                gap 1.0
                switch uwb_rf_switch
            }
            {
                drive_shunt uwb_gate_drive_shunt
                ladder_shunt uwb_ladder_shunt
                gap 0.8
                rsel0 uwb_inverter_plain
                gap 0.8
                rsel1 uwb_inverter_plain
                gap 0.8
                rsel2 uwb_inverter_plain
            }
        }
    }
}

# Each code bit and its complement run west on a Metal4 track, with a
# Metal3 drop to the code inverter and to the gate bar of each ladder. The
# two bars of a bit share their x, so the drop to the upper bar stands
# 0.48 um east of the other, over the bar's Via1.
straps {
    # Rails of the two rows, which face each other without touching
    vdd_rows {layer m1 width 1.12 path {{1.2 6.23} {76.4 6.23}}}

    # Input inverter to the shunt driver
    buffered {layer m3 width 0.2 path {{input.out e -0.25} {y drive_shunt.in} {x drive_shunt.in w 0.25}} vias {0 2}}

    # Series and shunt gates to the switch; the stack on the shunt gate bar
    # stands clear of the switch's own Via2
    gate {layer m2 width 0.2 path {{ladder_series.y e -0.2} {x switch.gs} {y switch.gs}}}
    gate_shunt {layer m4 width 0.2 path {{ladder_shunt.y e -0.2} {x switch.gsh 0.35} {y switch.gsh}} stacks {0 2}}

    # Bit 0
    rsel0_shunt {layer m3 width 0.2 path {{ladder_shunt.b0 0.48} {y 4.2}} vias {0}}
    rsel0_series {layer m3 width 0.2 path {{ladder_series.b0 0.48} {y 4.2}} vias {0}}
    rsel0_in {layer m3 width 0.2 path {{rsel0.in 0.15} {y 4.2}} vias {0}}
    rsel0_track {layer m4 width 0.2 path {{strap rsel0_shunt} {x ladder_series.b0 0.48} {x rsel0.in 0.15}} vias {0 1 2}}
    rselb0_shunt {layer m3 width 0.2 path {{ladder_shunt.b0b} {y 4.7}} vias {0}}
    rselb0_series {layer m3 width 0.2 path {{ladder_series.b0b} {y 4.7}} vias {0}}
    rselb0_out {layer m3 width 0.2 path {{rsel0.out} {y 4.7}} vias {0}}
    rselb0_track {layer m4 width 0.2 path {{strap rselb0_shunt} {x ladder_series.b0b} {x rsel0.out}} vias {0 1 2}}

    # Bit 1
    rsel1_shunt {layer m3 width 0.2 path {{ladder_shunt.b1 0.48} {y 5.2}} vias {0}}
    rsel1_series {layer m3 width 0.2 path {{ladder_series.b1 0.48} {y 5.2}} vias {0}}
    rsel1_in {layer m3 width 0.2 path {{rsel1.in 0.15} {y 5.2}} vias {0}}
    rsel1_track {layer m4 width 0.2 path {{strap rsel1_shunt} {x ladder_series.b1 0.48} {x rsel1.in 0.15}} vias {0 1 2}}
    rselb1_shunt {layer m3 width 0.2 path {{ladder_shunt.b1b} {y 5.7}} vias {0}}
    rselb1_series {layer m3 width 0.2 path {{ladder_series.b1b} {y 5.7}} vias {0}}
    rselb1_out {layer m3 width 0.2 path {{rsel1.out} {y 5.7}} vias {0}}
    rselb1_track {layer m4 width 0.2 path {{strap rselb1_shunt} {x ladder_series.b1b} {x rsel1.out}} vias {0 1 2}}

    # Bit 2, whose series bars lie east of its code inverter
    rsel2_shunt {layer m3 width 0.2 path {{ladder_shunt.b2 0.48} {y 6.2}} vias {0}}
    rsel2_in {layer m3 width 0.2 path {{rsel2.in 0.15} {y 6.2}} vias {0}}
    rsel2_series {layer m3 width 0.2 path {{ladder_series.b2 0.48} {y 6.2}} vias {0}}
    rsel2_track {layer m4 width 0.2 path {{strap rsel2_shunt} {x rsel2.in 0.15} {x ladder_series.b2 0.48}} vias {0 1 2}}
    rselb2_shunt {layer m3 width 0.2 path {{ladder_shunt.b2b} {y 6.7}} vias {0}}
    rselb2_out {layer m3 width 0.2 path {{rsel2.out} {y 6.7}} vias {0}}
    rselb2_series {layer m3 width 0.2 path {{ladder_series.b2b} {y 6.7}} vias {0}}
    rselb2_track {layer m4 width 0.2 path {{strap rselb2_shunt} {x rsel2.out} {x ladder_series.b2b}} vias {0 1 2}}
}

ports {
    pulse_in {pin input.in edge w}
    rsel[2] {pin rsel2.in edge w}
    rsel[1] {pin rsel1.in edge w}
    rsel[0] {pin rsel0.in edge w}
    rfin {pin switch.rfin edge w}
    rfout {pin switch.rfout edge e}
    gate {pin switch.gs}
    gate_shunt {pin switch.gsh}
    vdd {pin drive_series.vdd}
    vss {pin drive_series.vss}
}
