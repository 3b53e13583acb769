# Cell dict reading and checking

namespace eval tupra::dict {
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd}
    variable primitives {delay_cell mirror mux_leaf ladder rf_switch guard_ring}
    variable built {delay_cell mirror mux_leaf ladder rf_switch}
    variable file ""
}

# Stop the build with a message that names the dict file and the key
proc tupra::dict::fail {key message} {
    variable file
    return -code error -errorcode TUPRA "tupra: $file: key $key: $message"
}

# Read a dict file, dropping comment lines
proc tupra::dict::read {path} {
    variable file $path
    if {[catch {open $path r} channel]} {
        return -code error -errorcode TUPRA "tupra: $path: cannot read the dict file"
    }
    set text [::read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        lappend lines $line
    }
    set body [join $lines \n]
    if {[catch {dict size $body}]} {
        return -code error -errorcode TUPRA "tupra: $path: the file is not a Tcl dict"
    }
    return $body
}

# Keys of a dict against the allowed and required lists
proc tupra::dict::keys {value context required {optional {}}} {
    if {[catch {dict size $value}]} {
        fail $context "the value is not a dict"
    }
    foreach key [dict keys $value] {
        if {$key ni $required && $key ni $optional} {
            fail [join_key $context $key] "unknown key"
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            fail [join_key $context $key] "missing key"
        }
    }
}

proc tupra::dict::join_key {context key} {
    if {$context eq ""} {return $key}
    return $context.$key
}

# A length in um on the 5 nm grid, returned in nm
proc tupra::dict::length {value key {least 0}} {
    if {![string is double -strict $value]} {
        fail $key "$value is not a number"
    }
    set nm [expr {$value * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % 5 != 0} {
        fail $key "$value um is off the 5 nm grid"
    }
    if {$rounded < $least} {
        fail $key "$value um is under the least value of [expr {$least / 1000.0}] um"
    }
    return $rounded
}

proc tupra::dict::count {value key {least 1} {most 1000}} {
    if {![string is integer -strict $value]} {
        fail $key "$value is not a whole number"
    }
    if {$value < $least || $value > $most} {
        fail $key "$value lies outside $least to $most"
    }
    return $value
}

# One device group, with the device it must be. A group's least width is a
# contacted one unless the primitive gives its own, and most caps the fingers.
proc tupra::dict::device {group key expected {least ""} {most 64}} {
    variable devices
    keys $group $key {device w l fingers}
    set name [dict get $group device]
    if {$name ni $devices} {
        fail $key.device "$name is not one of [join $devices {, }]"
    }
    if {$name ne $expected} {
        fail $key.device "$name stands where $expected is needed"
    }
    # Contacts need 0.30 um of diffusion: a cut and its enclosure on both sides
    if {$least eq ""} {
        set least [expr {[tupra::rule Cnt.a] + 2 * [tupra::rule Cnt.c]}]
    }
    dict create device $name \
        w [length [dict get $group w] $key.w $least] \
        l [length [dict get $group l] $key.l [tupra::rule Gat.a]] \
        fingers [count [dict get $group fingers] $key.fingers 1 $most]
}

# Ring setting: none, or type, width and the contacted sides
proc tupra::dict::ring {value {key ring}} {
    if {$value eq "none"} {return none}
    keys $value $key {type width sides}
    set type [dict get $value type]
    if {$type ni {ptap ntap}} {
        fail $key.type "$type is not ptap or ntap"
    }
    set least [expr {[tupra::rule Cnt.a] + 2 * [tupra::rule Cnt.c]}]
    set width [length [dict get $value width] $key.width $least]
    set sides [dict get $value sides]
    if {[llength $sides] == 0} {
        fail $key.sides "no side is contacted"
    }
    foreach side $sides {
        if {$side ni {n e s w}} {
            fail $key.sides "$side is not one of n, e, s, w"
        }
    }
    dict create type $type width $width sides [lsort -unique $sides]
}

# Check a whole cell dict and return it with lengths in nm
proc tupra::dict::check {value path} {
    variable file $path
    variable primitives
    variable built
    foreach key {name primitive} {
        if {![dict exists $value $key]} {
            fail $key "missing key"
        }
    }
    set name [dict get $value name]
    set stem [file rootname [file tail $path]]
    if {$name ne $stem} {
        fail name "$name differs from the file name $stem"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail name "$name is not a lower-case identifier"
    }
    set primitive [dict get $value primitive]
    if {$primitive ni $primitives} {
        fail primitive "$primitive is not one of [join $primitives {, }]"
    }
    if {$primitive ni $built} {
        fail primitive "$primitive has no generator yet"
    }
    return [tupra::${primitive}::check $value]
}

# Read and check a cell dict file
proc tupra::dict::load {path} {
    check [read $path] $path
}
