# Row that begins with a gap
name gap_first
groups {
    line {
        at {0.57 0.57}
        ring {type ptap width 0.3 sides {n e s w}}
        rows {
            {gap 0.8 buffer uwb_inverter u1 uwb_delay_cell}
            {u2 uwb_delay_cell gap 1.0 inv uwb_inverter}
        }
    }
}
ports {
    din {pin buffer.in edge w}
    vdd {pin u1.vdd}
    vss {pin u1.vss}
}
