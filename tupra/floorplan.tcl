# Block floorplans from built cells

namespace eval tupra::floorplan {
    variable pad_width 480
    variable pad_height 300
    variable extent {}

    # Metal1 rail height of the row cells, which a gap in a row carries on
    variable rail 340
}

# A coordinate in um on the 5 nm grid, returned in nm; it may be negative
proc tupra::floorplan::coordinate {value key} {
    if {![string is double -strict $value]} {
        tupra::dict::fail $key "$value is not a number"
    }
    set nm [expr {$value * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % 5 != 0} {
        tupra::dict::fail $key "$value um is off the 5 nm grid"
    }
    return $rounded
}

proc tupra::floorplan::point {value key} {
    if {[llength $value] != 2} {
        tupra::dict::fail $key "$value is not a point {x y}"
    }
    list [coordinate [lindex $value 0] $key] [coordinate [lindex $value 1] $key]
}

proc tupra::floorplan::layer {value key allowed} {
    if {$value ni $allowed} {
        tupra::dict::fail $key "$value is not one of [join $allowed {, }]"
    }
    return $value
}

# Footprint and pins of a built cell, read from build/footprint and build/mag
proc tupra::floorplan::cell_info {name root key} {
    set mag [file join $root mag $name.mag]
    set report [file join $root footprint $name.tcl]
    foreach path [list $mag $report] {
        if {![file isfile $path]} {
            tupra::dict::fail $key "cell $name is not built (no [file join build [file tail [file dirname $path]] [file tail $path]])"
        }
    }

    # Footprint report
    set channel [open $report r]
    set lines [split [read $channel] \n]
    close $channel
    set info [dict create name $name pins {}]
    foreach line $lines {
        if {[llength $line] == 2 && [lindex $line 0] in {x0 y0 width height}} {
            dict set info [lindex $line 0] [expr {round([lindex $line 1] * 1000)}]
        }
    }
    foreach field {x0 y0 width height} {
        if {![dict exists $info $field]} {
            tupra::dict::fail $key "the footprint report of $name has no $field"
        }
    }

    # Port labels; a Magic unit is 10 nm, scaled by magscale
    set channel [open $mag r]
    set lines [split [read $channel] \n]
    close $channel
    set unit 10
    foreach line $lines {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {10 * [lindex $line 1] / [lindex $line 2]}]
        } elseif {[lindex $line 0] eq "flabel"} {
            lassign $line - layer x0 y0 x1 y1
            set label [lindex $line end]
            set x [expr {(($x0 + $x1) * $unit / 2) / 5 * 5}]
            set y [expr {(($y0 + $y1) * $unit / 2) / 5 * 5}]
            set short [string map {metal m} $layer]
            dict set info pins $label [dict create layer $short x $x y $y]
        }
    }
    return $info
}

# Check one row and place its cells from the left, bottom at y
proc tupra::floorplan::place_row {row key x y flip root names} {
    upvar $names seen
    if {[catch {dict size $row}] || [llength $row] == 0} {
        tupra::dict::fail $key "a row is a list of instance and cell names"
    }
    set placed {}
    set gaps {}
    set height ""
    set index 0
    foreach {instance name} $row {
        set here $key.$instance

        # A gap keeps two cells apart, such as inverters whose out and in would join
        if {$instance eq "gap"} {
            set here $key.gap.$index
            set width [coordinate $name $here]
            if {$width <= 0} {
                tupra::dict::fail $here "a gap of $name um is not positive"
            }
            if {[llength $placed] == 0} {
                tupra::dict::fail $here "a row begins with a cell, not a gap"
            }
            lappend gaps [list $x [expr {$x + $width}] [llength $placed]]
            incr x $width
            incr index
            continue
        }
        incr index
        if {![regexp {^[a-z][a-z0-9_]*$} $instance]} {
            tupra::dict::fail $here "$instance is not a lower-case instance name"
        }
        if {[info exists seen($instance)]} {
            tupra::dict::fail $here "instance $instance is placed twice"
        }
        set seen($instance) 1
        set info [cell_info $name $root $here]
        if {$height eq ""} {
            set height [dict get $info height]
        } elseif {[dict get $info height] != $height} {
            tupra::dict::fail $here "$name is [expr {[dict get $info height] / 1000.0}] um high and the row [expr {$height / 1000.0}] um, so its rails cannot abut"
        }
        lappend placed [dict create instance $instance cell $name info $info \
            x0 $x y0 $y x1 [expr {$x + [dict get $info width]}] y1 [expr {$y + $height}] flip $flip]
        incr x [dict get $info width]
    }
    if {[llength $gaps] > 0 && [lindex $gaps end 2] == [llength $placed]} {
        tupra::dict::fail $key "a row ends with a cell, not a gap"
    }

    # Carry the rails of the cell west of each gap across it
    set fills {}
    foreach gap $gaps {
        lassign $gap gx0 gx1 count
        set west [lindex $placed [expr {$count - 1}]]
        foreach rail_pin {vss vdd} {
            if {![dict exists $west info pins $rail_pin]} {
                tupra::dict::fail $key "cell [dict get $west cell] west of a gap has no $rail_pin pin"
            }
            set spot [dict get $west info pins $rail_pin]
            set offset [expr {[dict get $spot y] - [dict get $west info y0]}]
            set middle [expr {$flip ? $y + $height - $offset : $y + $offset}]
            lappend fills [list $gx0 [expr {$middle - $tupra::floorplan::rail / 2}] \
                $gx1 [expr {$middle + $tupra::floorplan::rail / 2}]]
        }
    }
    list $placed $x $height $fills
}

# Check one group and place its rows upwards, every second row mirrored so
# that neighbouring rows share a rail
proc tupra::floorplan::place_group {group key root names {placed {}}} {
    upvar $names seen
    tupra::dict::keys $group $key {at ring} {rows cells}
    lassign [point [dict get $group at] $key.at] x y
    set ring [tupra::dict::ring [dict get $group ring] $key.ring]
    if {$ring ne "none" && ([dict get $ring type] ne "ptap" || "s" ni [dict get $ring sides])} {
        tupra::dict::fail $key.ring "a group takes a ptap ring contacted on its south side, tied to the vss rail of its first row"
    }
    if {[dict exists $group rows] == [dict exists $group cells]} {
        tupra::dict::fail $key "give either rows or cells"
    }
    if {[dict exists $group cells]} {
        return [place_cells [dict get $group cells] $key $x $y $ring $root seen $placed]
    }
    set rows [dict get $group rows]
    if {[llength $rows] < 1} {
        tupra::dict::fail $key.rows "a group holds at least one row"
    }
    set instances {}
    set rail_fills {}
    set top $y
    set right $x
    set index 0
    foreach row $rows {
        lassign [place_row $row $key.rows.$index $x $top [expr {$index % 2}] $root seen] placed end height fills
        lappend instances {*}$placed
        lappend rail_fills {*}$fills
        set right [expr {max($right, $end)}]
        incr top $height
        incr index
    }
    # Ring ties: the first row's vss rail on the south side, and the last
    # row's on the north side when that row is mirrored
    set ties {}
    if {$ring ne "none"} {
        set space [tupra::guard_ring::space]
        lappend ties [list $x [expr {$y - $space}] $right $y]
        if {[llength $rows] % 2 == 0} {
            if {"n" ni [dict get $ring sides]} {
                tupra::dict::fail $key.ring "the last row is mirrored, so its vss rail needs a ring contacted on the north side"
            }
            lappend ties [list $x $top $right [expr {$top + $space}]]
        }
    }
    dict create ring $ring instances $instances box [list $x $y $right $top] ties [concat $ties $rail_fills]
}

# Check a group of freely placed cells, each at an offset from the group's
# corner, none mirrored. The offset along x may instead be a pin of a cell
# placed before, {INSTANCE.PIN ?e|w? ?SHIFT?}, so that a cell follows the
# cells it serves. Each cell's vss rail is tied to the ring below it, so the
# cells stand side by side and may not overlap.
proc tupra::floorplan::place_cells {cells key x y ring root names {placed_before {}}} {
    upvar $names seen
    if {[catch {dict size $cells}] || [dict size $cells] == 0} {
        tupra::dict::fail $key.cells "give one cell or more as instance names and {cell NAME at {X Y}}"
    }
    set instances {}
    dict for {instance spec} $cells {
        set here $key.cells.$instance
        if {![regexp {^[a-z][a-z0-9_]*$} $instance]} {
            tupra::dict::fail $here "$instance is not a lower-case instance name"
        }
        if {[info exists seen($instance)]} {
            tupra::dict::fail $here "instance $instance is placed twice"
        }
        set seen($instance) 1
        tupra::dict::keys $spec $here {cell at}
        set at [dict get $spec at]
        if {[llength $at] == 2 && ![string is double -strict [lindex $at 0]]} {
            set known $placed_before
            foreach other $instances {
                dict set known [dict get $other instance] $other
            }
            set dx [expr {[lindex [locate [lindex $at 0] $here.at $known] 0] - $x}]
            set dy [coordinate [lindex $at 1] $here.at]
        } else {
            lassign [point $at $here.at] dx dy
        }
        if {$dx < 0 || $dy < 0} {
            tupra::dict::fail $here.at "the offset from the group's corner is negative"
        }
        set info [cell_info [dict get $spec cell] $root $here]
        set x0 [expr {$x + $dx}]
        set y0 [expr {$y + $dy}]
        set placed [dict create instance $instance cell [dict get $spec cell] info $info \
            x0 $x0 y0 $y0 x1 [expr {$x0 + [dict get $info width]}] \
            y1 [expr {$y0 + [dict get $info height]}] flip 0]
        foreach other $instances {
            if {[dict get $placed x0] < [dict get $other x1] && [dict get $other x0] < [dict get $placed x1]} {
                tupra::dict::fail $here.at "$instance overlaps [dict get $other instance] along x"
            }
        }
        lappend instances $placed
    }
    set box [list [tcl::mathfunc::min {*}[lmap cell $instances {dict get $cell x0}]] \
        [tcl::mathfunc::min {*}[lmap cell $instances {dict get $cell y0}]] \
        [tcl::mathfunc::max {*}[lmap cell $instances {dict get $cell x1}]] \
        [tcl::mathfunc::max {*}[lmap cell $instances {dict get $cell y1}]]]

    # Ring ties from the ring up to the vss rail of each cell
    set ties {}
    if {$ring ne "none"} {
        set bottom [expr {[lindex $box 1] - [tupra::guard_ring::space]}]
        foreach cell $instances {
            lappend ties [list [dict get $cell x0] $bottom [dict get $cell x1] [dict get $cell y0]]
        }
    }
    dict create ring $ring instances $instances box $box ties $ties
}

# Position of a pin or an explicit point: {x y}, or {INSTANCE.PIN} followed
# by an optional edge e or w and an optional shift along x in um
proc tupra::floorplan::locate {value key instances} {
    set first [lindex $value 0]
    if {[llength $value] == 2 && [string is double -strict $first]} {
        return [point $value $key]
    }
    if {![regexp {^([a-z][a-z0-9_]*)\.(\S+)$} $first -> instance pin]} {
        tupra::dict::fail $key "$value is neither {x y} nor INSTANCE.PIN"
    }
    if {![dict exists $instances $instance]} {
        tupra::dict::fail $key "no instance $instance in the groups"
    }
    set placed [dict get $instances $instance]
    set info [dict get $placed info]
    if {![dict exists $info pins $pin]} {
        tupra::dict::fail $key "cell [dict get $placed cell] has no pin $pin"
    }
    set spot [dict get $info pins $pin]
    set x [expr {[dict get $placed x0] + [dict get $spot x] - [dict get $info x0]}]
    if {[dict get $placed flip]} {
        set y [expr {[dict get $placed y1] - ([dict get $spot y] - [dict get $info y0])}]
    } else {
        set y [expr {[dict get $placed y0] + [dict get $spot y] - [dict get $info y0]}]
    }
    set rest [lrange $value 1 end]
    switch -- [lindex $rest 0] {
        e {set x [dict get $placed x1]; set rest [lrange $rest 1 end]}
        w {set x [dict get $placed x0]; set rest [lrange $rest 1 end]}
    }
    if {[llength $rest] > 1 || ([llength $rest] == 1 && ![string is double -strict [lindex $rest 0]])} {
        tupra::dict::fail $key "[lrange $value 1 end] is not an edge e or w and a shift in um"
    }
    if {[llength $rest] == 1} {
        incr x [coordinate [lindex $rest 0] $key]
    }
    list $x $y [dict get $spot layer]
}

# Labels of ports and inner nets, at a pin, a point or the end of a strap
proc tupra::floorplan::labels {value key instances straps} {
    if {[catch {dict size $value}]} {
        tupra::dict::fail $key "the value is not a dict of names and places"
    }
    set result {}
    dict for {name spec} $value {
        set here $key.$name
        tupra::dict::keys $spec $here {} {pin at strap layer edge}
        set given [lmap place {pin at strap} {dict exists $spec $place}]
        if {[tcl::mathop::+ {*}$given] != 1} {
            tupra::dict::fail $here "give one of pin, at and strap"
        }
        if {[dict exists $spec edge] && ![dict exists $spec pin]} {
            tupra::dict::fail $here.edge "an edge goes with a pin only"
        }
        if {[dict exists $spec strap]} {
            set wanted [dict get $spec strap]
            set found [lsearch -exact -index 1 $straps $wanted]
            if {$found < 0} {
                tupra::dict::fail $here.strap "no strap $wanted"
            }
            set strap [lindex $straps $found]
            lassign [lindex [dict get $strap points] end] x y
            set layer [dict get $strap layer]
        } elseif {[dict exists $spec pin]} {
            set place [dict get $spec pin]
            if {[dict exists $spec edge]} {
                lappend place [dict get $spec edge]
            }
            lassign [locate $place $here.pin $instances] x y layer
        } else {
            if {![dict exists $spec layer]} {
                tupra::dict::fail $here.layer "missing key"
            }
            lassign [point [dict get $spec at] $here.at] x y
        }
        if {[dict exists $spec layer]} {
            set layer [layer [dict get $spec layer] $here.layer {m1 m2 m3}]
        }
        lappend result [dict create name $name layer $layer x $x y $y]
    }
    return $result
}

# Straps: a Manhattan path on Metal1, Metal2 or Metal3, with vias down one
# level at the listed spots. A path starts at a point, a pin or the end of an
# earlier strap ({strap NAME}); each step after it sets x or y to a number or
# to a pin's coordinate ({x INSTANCE.PIN e 0.5}). A via spot is a point, a
# pin or the index of a path point.
proc tupra::floorplan::straps {value key instances} {
    if {[catch {dict size $value}]} {
        tupra::dict::fail $key "the value is not a dict of straps"
    }
    set result {}
    dict for {name strap} $value {
        set here $key.$name
        tupra::dict::keys $strap $here {layer width path} {vias stacks}
        set layer [layer [dict get $strap layer] $here.layer {m1 m2 m3 m4}]
        set least [tupra::rule [expr {$layer eq "m1" ? "M1.a" : "Mn.a"}]]
        set width [tupra::dict::length [dict get $strap width] $here.width $least]
        set points {}
        set index 0
        foreach step [dict get $strap path] {
            set at $here.path.$index
            if {[llength $step] >= 2 && [lindex $step 0] in {x y}} {
                if {$index == 0} {
                    tupra::dict::fail $at "a path starts at a point, a pin or the end of a strap"
                }
                lassign [lindex $points end] x y
                set axis [lindex $step 0]
                if {[llength $step] == 2 && [string is double -strict [lindex $step 1]]} {
                    set $axis [coordinate [lindex $step 1] $at]
                } else {
                    set $axis [lindex [locate [lrange $step 1 end] $at $instances] [expr {$axis eq "x" ? 0 : 1}]]
                }
            } elseif {$index == 0 && [llength $step] == 2 && [lindex $step 0] eq "strap"} {
                set found [lsearch -exact -index 1 $result [lindex $step 1]]
                if {$found < 0} {
                    tupra::dict::fail $at "no strap [lindex $step 1] before this one"
                }
                lassign [lindex [dict get [lindex $result $found] points] end] x y
            } else {
                lassign [locate $step $at $instances] x y
            }
            if {$index > 0} {
                lassign [lindex $points end] last_x last_y
                if {$x != $last_x && $y != $last_y} {
                    tupra::dict::fail $at "the step from $last_x $last_y to $x $y nm is neither horizontal nor vertical"
                }
            }
            lappend points [list $x $y]
            incr index
        }
        if {[llength $points] < 2} {
            tupra::dict::fail $here.path "a path needs two points or more"
        }
        set vias {}
        set index 0
        if {[dict exists $strap vias]} {
            if {$layer eq "m1"} {
                tupra::dict::fail $here.vias "a Metal1 strap takes no vias"
            }
            foreach spot [dict get $strap vias] {
                if {[string is integer -strict $spot]} {
                    if {$spot < 0 || $spot >= [llength $points]} {
                        tupra::dict::fail $here.vias.$index "the path has no point $spot"
                    }
                    lappend vias [lindex $points $spot]
                } else {
                    lappend vias [lrange [locate $spot $here.vias.$index $instances] 0 1]
                }
                incr index
            }
        }
        set stacks {}
        if {[dict exists $strap stacks]} {
            if {$layer ne "m4"} {
                tupra::dict::fail $here.stacks "only a Metal4 strap takes stacks down to Metal2"
            }
            set index 0
            foreach spot [dict get $strap stacks] {
                if {![string is integer -strict $spot] || $spot < 0 || $spot >= [llength $points]} {
                    tupra::dict::fail $here.stacks.$index "the path has no point $spot"
                }
                lappend stacks [lindex $points $spot]
                incr index
            }
        }
        lappend result [dict create name $name layer $layer width $width points $points vias $vias stacks $stacks]
    }
    return $result
}

# Read and check a floorplan dict and place its cells
proc tupra::floorplan::plan {path root} {
    set value [tupra::dict::read $path]
    tupra::dict::keys $value "" {name groups ports} {nets straps}
    set name [dict get $value name]
    set folder [file tail [file dirname [file normalize $path]]]
    if {$name ne $folder} {
        tupra::dict::fail name "$name differs from the folder name $folder"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        tupra::dict::fail name "$name is not a lower-case identifier"
    }

    # Groups and their cells
    set groups [dict get $value groups]
    if {[catch {dict size $groups}] || [dict size $groups] == 0} {
        tupra::dict::fail groups "give one group or more as a dict of names"
    }
    set placed {}
    set instances {}
    array set seen {}
    dict for {group spec} $groups {
        set checked [place_group $spec groups.$group $root seen $instances]
        dict set placed $group $checked
        foreach instance [dict get $checked instances] {
            dict set instances [dict get $instance instance] $instance
        }
    }

    # Straps, then the labels that may sit on their ends
    set strap_list {}
    if {[dict exists $value straps]} {
        set strap_list [straps [dict get $value straps] straps $instances]
    }
    set ports [labels [dict get $value ports] ports $instances $strap_list]
    set nets {}
    if {[dict exists $value nets]} {
        set nets [labels [dict get $value nets] nets $instances $strap_list]
    }
    foreach label $nets {
        if {[dict exists [dict get $value ports] [dict get $label name]]} {
            tupra::dict::fail nets.[dict get $label name] "the name is a port already"
        }
    }
    dict create name $name groups $placed instances $instances \
        ports $ports nets $nets straps $strap_list
}

# Paint a rectangle and grow the block's extent around it
proc tupra::floorplan::rect {layer x0 y0 x1 y1} {
    tupra::draw::rect $layer $x0 $y0 $x1 $y1
    widen [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc tupra::floorplan::widen {box} {
    variable extent
    if {$extent eq ""} {
        set extent $box
        return
    }
    lassign $extent x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    set extent [list [expr {min($x0, $bx0)}] [expr {min($y0, $by0)}] \
        [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}]]
}

# Place one cell as a subcell, its footprint's lower left at x0 y0
proc tupra::floorplan::place {instance} {
    set info [dict get $instance info]
    set x [expr {[dict get $instance x0] - [dict get $info x0]}]
    if {[dict get $instance flip]} {
        set y [expr {[dict get $instance y0] + [dict get $info y0] + [dict get $info height]}]
        set orientation v
    } else {
        set y [expr {[dict get $instance y0] - [dict get $info y0]}]
        set orientation 0
    }
    box values 0 0 0 0
    getcell [dict get $instance cell] $orientation child 0 0 \
        parent [tupra::draw::um $x] [tupra::draw::um $y]
    identify [dict get $instance instance]
    select clear
    widen [list [dict get $instance x0] [dict get $instance y0] [dict get $instance x1] [dict get $instance y1]]
}

# Pad and label of a port or an inner net
proc tupra::floorplan::pad {label index} {
    variable pad_width
    variable pad_height
    set x [dict get $label x]
    set y [dict get $label y]
    set x0 [expr {$x - $pad_width / 2}]
    set y0 [expr {$y - $pad_height / 2}]
    set x1 [expr {$x0 + $pad_width}]
    set y1 [expr {$y0 + $pad_height}]
    widen [list $x0 $y0 $x1 $y1]
    if {$index > 0} {
        tupra::draw::pin [dict get $label name] $index [dict get $label layer] $x0 $y0 $x1 $y1
        return
    }
    tupra::draw::rect [dict get $label layer] $x0 $y0 $x1 $y1
    box values [tupra::draw::um [expr {$x - 50}]] [tupra::draw::um [expr {$y - 50}]] \
        [tupra::draw::um [expr {$x + 50}]] [tupra::draw::um [expr {$y + 50}]]
    magic::label [dict get $label name] FreeSans 0.1 0 0 0 c [dict get $label layer]
    select clear
}

# Draw a strap, each segment run on by half its width to close the corners,
# and further by a via endcap at both ends and at corners that carry a via
proc tupra::floorplan::strap {strap} {
    set layer [dict get $strap layer]
    set half [expr {[dict get $strap width] / 2}]
    set endcap [tupra::rule [expr {$layer eq "m1" ? "M1.c1" : "Mn.c1"}]]
    set points [dict get $strap points]
    set last [expr {[llength $points] - 1}]
    set capped [list 0 $last]
    set index 0
    foreach point $points {
        if {$point in [dict get $strap vias]} {
            lappend capped $index
        }
        incr index
    }
    for {set i 1} {$i <= $last} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] ax ay
        lassign [lindex $points $i] bx by
        set reach_a [expr {$half + ([expr {$i - 1}] in $capped ? $endcap : 0)}]
        set reach_b [expr {$half + ($i in $capped ? $endcap : 0)}]
        # Run on along the segment only; across it the width stays
        if {$ax == $bx} {
            set sign [expr {$by >= $ay ? 1 : -1}]
            rect $layer [expr {$ax - $half}] [expr {$ay - $sign * $reach_a}] \
                [expr {$ax + $half}] [expr {$by + $sign * $reach_b}]
        } else {
            set sign [expr {$bx >= $ax ? 1 : -1}]
            rect $layer [expr {$ax - $sign * $reach_a}] [expr {$ay - $half}] \
                [expr {$bx + $sign * $reach_b}] [expr {$ay + $half}]
        }
    }

    # A Via2 lands on a horizontal Metal2 track, whose end may be the pin, so
    # its Metal2 pad takes the endcap along x
    foreach spot [dict get $strap vias] {
        if {$layer eq "m2"} {
            tupra::draw::via1 {*}$spot
        } elseif {$layer eq "m4"} {
            tupra::draw::via3 {*}$spot
            lassign $spot x y
            tupra::draw::centred m3 $x $y [expr {[tupra::rule V3.a] + 2 * $endcap}] [expr {[tupra::rule V3.a] + 2 * [tupra::rule V3.c]}]
        } else {
            tupra::draw::via2 {*}$spot
            lassign $spot x y
            tupra::draw::centred m2 $x $y [expr {[tupra::rule V2.a] + 2 * $endcap}] [expr {[tupra::rule V2.a] + 2 * [tupra::rule V2.c]}]
        }
    }

    # Stacks land a Metal4 strap on a Metal2 pin through Via3 and Via2
    foreach spot [dict get $strap stacks] {
        tupra::draw::via3 {*}$spot
        tupra::draw::via2 {*}$spot
        lassign $spot x y
        tupra::draw::centred m2 $x $y [expr {[tupra::rule V2.a] + 2 * $endcap}] [expr {[tupra::rule V2.a] + 2 * [tupra::rule V2.c]}]
        # The Metal3 pad between the two vias stands alone, so it needs the area rule
        set side [expr {int(ceil(sqrt([tupra::rule Mn.d]) / 10.0)) * 10}]
        tupra::draw::centred m3 $x $y $side $side
    }
}

# Draw the block into a new Magic cell and return its boundary
proc tupra::floorplan::draw {plan root} {
    variable extent {}
    set name [dict get $plan name]
    addpath [file join $root mag]
    cellname rename (UNNAMED) $name
    magic::load $name
    select top cell

    # Cells, then the ring of each group tied to its vss rails
    dict for {group spec} [dict get $plan groups] {
        foreach instance [dict get $spec instances] {
            place $instance
        }
        set ring [dict get $spec ring]
        if {$ring ne "none"} {
            lassign [dict get $spec box] x0 y0 x1 y1
            widen [tupra::guard_ring::draw $ring $x0 $y0 $x1 $y1]
        }
        foreach tie [dict get $spec ties] {
            tupra::draw::rect m1 {*}$tie
        }
    }

    foreach strap [dict get $plan straps] {
        strap $strap
    }

    # Ports in the order given, then the inner nets
    set index 0
    foreach label [dict get $plan ports] {
        pad $label [incr index]
    }
    foreach label [dict get $plan nets] {
        pad $label 0
    }
    return $extent
}

# Spacers of a plan: neighbouring cells of a group that stand side by side
# without abutting, whether a row's gap or a free placement keeps them apart
proc tupra::floorplan::spacers {plan} {
    set found {}
    dict for {group spec} [dict get $plan groups] {
        set cells [lsort -command {apply {{a b} {
            expr {[dict get $a x0] - [dict get $b x0]}
        }}} [dict get $spec instances]]
        foreach cell $cells {
            set east ""
            foreach other $cells {
                if {[dict get $other x0] < [dict get $cell x1]} continue
                if {[dict get $other y0] >= [dict get $cell y1] || [dict get $cell y0] >= [dict get $other y1]} continue
                if {$east eq "" || [dict get $other x0] < [dict get $east x0]} {
                    set east $other
                }
            }
            if {$east ne "" && [dict get $east x0] > [dict get $cell x1]} {
                lappend found [list $group [dict get $cell instance] [dict get $east instance] \
                    [expr {[dict get $east x0] - [dict get $cell x1]}]]
            }
        }
    }
    return $found
}

# Spacer report in um
proc tupra::floorplan::spacer_report {plan path} {
    set found [spacers $plan]
    set text "# [dict get $plan name] spacers, written by tupra::floorplan::build\n"
    foreach spacer $found {
        lassign $spacer group west east width
        append text [format "spacer %s %s %s %.3f\n" $group $west $east [expr {$width / 1000.0}]]
    }
    append text "count [llength $found]\n"
    tupra::views::write_file $path $text
}

# Layout, GDS, footprint and spacer report of one floorplan, inside Magic
proc tupra::floorplan::build {path root} {
    set plan [plan $path $root]
    set name [dict get $plan name]
    foreach folder {mag gds footprint floorplan} {
        file mkdir [file join $root $folder]
    }
    drc off
    random seed 1
    set boundary [draw $plan $root]
    spacer_report $plan [file join $root floorplan $name.spacers]
    gds write [file join $root gds $name.gds]
    save [file join $root mag $name]
    tupra::build::footprint $plan $boundary [file join $root footprint $name.tcl]
    puts "tupra: $name placed, [expr {([lindex $boundary 2] - [lindex $boundary 0]) / 1000.0}] x [expr {([lindex $boundary 3] - [lindex $boundary 1]) / 1000.0}] um"
}
