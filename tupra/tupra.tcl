# Tupra layout primitives

namespace eval tupra {
    variable home [file dirname [file normalize [info script]]]
    variable version 0.1
}

foreach part {rules dict draw mos resistor guard_ring delay_cell mirror mux_leaf ladder rf_switch views build floorplan} {
    source [file join $tupra::home $part.tcl]
}

package provide tupra $tupra::version
