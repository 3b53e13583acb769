# Free cells abutted, the delay cell 0.33 um up
name free_abutted
groups {
    line {
        at {0.57 0.57}
        ring {type ptap width 0.3 sides {n e s w}}
        cells {
            buffer {cell uwb_inverter at {0 0}}
            u1 {cell uwb_delay_cell at {7.61 0.33}}
        }
    }
}
straps {
    drop {layer m2 width 0.2 path {{u1.vbn w 2.0} {y 8.0}}}
    run {layer m3 width 0.2 path {{strap drop} {x u1.vbp e -1.0}} vias {0 1}}
}
ports {
    din {pin buffer.in edge w}
    vbn {strap run}
    vdd {pin u1.vdd}
    vss {pin u1.vss}
}
