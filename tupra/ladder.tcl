# Trimmable gate resistor

namespace eval tupra::ladder {
    variable groups {bypass_n sg13_lv_nmos bypass_p sg13_lv_pmos}

    # Height, rails and taps of the delay cell, so that both abut in one row
    variable pitch 5660
    variable rail 340
    variable well_bottom 2330

    # The a pin stands at the level of the delay cell's in and out pins,
    # west of the rows, so that a driver abutted on the west joins it
    variable a_y 2330
    variable a_x 400
    variable row_start 600

    # Space from a row's end to the resistor poly, and from the last body
    # to the east edge. Both keep the resistor's pSD 0.4 um or more clear
    # of any n-well, as in the mirror.
    variable field_gap 1000
    variable east_margin 600

    # Bypass gates between the resistor segments, as {from to}
    variable segments {{a node1} {node1 node2} {node2 y}}
}

# Check the dict and return it with lengths in nm
proc tupra::ladder::check {value} {
    variable groups
    tupra::dict::keys $value "" {name primitive ring rows dummies unit bypass_n bypass_p}
    set result [dict create \
        name [dict get $value name] \
        primitive ladder \
        ring [tupra::dict::ring [dict get $value ring]] \
        rows [tupra::dict::count [dict get $value rows] rows 1 8] \
        dummies [tupra::dict::count [dict get $value dummies] dummies 0 4]]
    set ring [dict get $result ring]
    if {$ring ne "none" && ([dict get $ring type] ne "ptap" || "s" ni [dict get $ring sides])} {
        tupra::dict::fail ring "a ladder takes a ptap ring contacted on its south side, next to the vss rail"
    }
    if {[dict get $result rows] != 1} {
        tupra::dict::fail rows "the ladder draws its gates in one row only"
    }

    dict set result unit [unit [dict get $value unit]]
    foreach {group model} $groups {
        dict set result $group [tupra::dict::device [dict get $value $group] $group $model \
            [tupra::rule Act.a] 32]
    }
    foreach key {l fingers} {
        if {[dict get $result bypass_p $key] != [dict get $result bypass_n $key]} {
            tupra::dict::fail bypass_p.$key "must equal bypass_n.$key, because both halves of a bypass gate share their source and drain columns"
        }
    }

    # Bodies stand upright between the vss tap and the vdd rail
    set longest [longest_body]
    if {[dict get $result unit l] > $longest} {
        tupra::dict::fail unit.l "a body of [dict get $value unit l] um does not stand in the [expr {$tupra::ladder::pitch / 1000.0}] um row, whose longest body is [expr {$longest / 1000.0}] um, so fold the unit into more bodies"
    }
    set plan [vertical $result]
    if {[dict get $plan p_top] > [dict get $plan p_limit]} {
        tupra::dict::fail bypass_p.w "bypass_n.w and bypass_p.w together do not fit the [expr {$tupra::ladder::pitch / 1000.0}] um cell"
    }
    return $result
}

# The resistor unit: bodies of w by l in series
proc tupra::ladder::unit {value} {
    tupra::dict::keys $value unit {device w l bodies}
    set name [dict get $value device]
    if {$name ni $tupra::dict::devices} {
        tupra::dict::fail unit.device "$name is not one of [join $tupra::dict::devices {, }]"
    }
    if {$name ne "rppd"} {
        tupra::dict::fail unit.device "$name stands where rppd is needed"
    }
    dict create device rppd \
        w [tupra::dict::length [dict get $value w] unit.w [tupra::rule Rppd.a]] \
        l [tupra::dict::length [dict get $value l] unit.l [tupra::rule Rppd.e]] \
        bodies [tupra::dict::count [dict get $value bodies] unit.bodies 1 8]
}

proc tupra::ladder::ports {cell} {
    return {a y b0 b1 b2 b0b b1b b2b vdd vss}
}

# Heights of the resistor field.
#
# The poly starts Sal.c plus Sal.d above the vss tap's diffusion. The lower
# Metal2 track runs over the low pads of a field and the upper track over
# its top pads, whose Via1 stays M1.e under the vdd rail.
proc tupra::ladder::field {} {
    variable pitch
    variable rail
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set tap_top [expr {[tupra::rule pSD.c1] + $rail - 40}]
    set rail_bottom [expr {$pitch - [tupra::rule NW.e] + 20 - $rail}]
    lassign [tupra::resistor::pad 0 [tupra::rule Rppd.a] [tupra::rule Rppd.e] low] - pad_y0 - pad_y1
    set pad_offset [expr {($pad_y0 + $pad_y1) / 2}]

    set poly_bottom [expr {$tap_top + [tupra::rule Sal.c] + [tupra::rule Sal.d]}]
    set low_y [expr {$poly_bottom + $pad_offset}]
    set high_y [expr {$rail_bottom - [tupra::rule M1.e] - $via_half}]
    set poly_top [expr {$high_y + $pad_offset}]
    dict create poly_bottom $poly_bottom poly_top $poly_top low_y $low_y high_y $high_y \
        rail_bottom $rail_bottom
}

# Longest body that fits the field, heads not counted
proc tupra::ladder::longest_body {} {
    set field [field]
    expr {[dict get $field poly_top] - [dict get $field poly_bottom] - 2 * [tupra::resistor::head]}
}

# Heights of the rows and of the gate bars between them.
#
# With dummies each gate bar passes over a dummy's end cap, so it stands
# Gat.b beyond the cap.
proc tupra::ladder::vertical {cell} {
    variable rail
    variable well_bottom
    set contacted [tupra::mos::contacted]
    set pad 300
    set jog_clear [expr {[tupra::rule Cnt.e] + [tupra::rule Cnt.a] + [tupra::rule Cnt.d] + [tupra::rule Gat.d]}]
    set tap_top [expr {[tupra::rule pSD.c1] + $rail - 40}]
    set reach [tupra::rule Gat.c]
    if {[dict get $cell dummies] > 0} {
        incr reach [tupra::rule Gat.b]
    }
    set n_box [expr {max([dict get $cell bypass_n w], $contacted)}]
    set p_box [expr {max([dict get $cell bypass_p w], $contacted)}]

    set n_bottom [expr {$tap_top + $jog_clear}]
    set n_top [expr {$n_bottom + $n_box}]
    set bar_n_y [expr {$n_top + $reach + $pad / 2}]
    set bar_p_y [expr {$bar_n_y + $pad + [tupra::rule Gat.b]}]
    set p_bottom [expr {max($bar_p_y + $pad / 2 + $reach, $well_bottom + [tupra::rule NW.c])}]
    set p_top [expr {$p_bottom + $p_box}]
    if {$n_top + [tupra::rule NW.d] > $well_bottom} {
        tupra::dict::fail bypass_n.w "the NMOS row comes within NW.d of the n-well, which starts at [expr {$well_bottom / 1000.0}] um as in the delay cell"
    }

    # Jogs over the PMOS row stay clear of the vdd rail, as in the delay cell
    set rail_bottom [dict get [field] rail_bottom]
    dict create n_bottom $n_bottom n_top $n_top bar_n_y $bar_n_y bar_p_y $bar_p_y \
        p_bottom $p_bottom p_top $p_top p_limit [expr {$rail_bottom - $jog_clear - 20}] \
        rail_bottom $rail_bottom
}

# Plan one row of bypass gate index: gates {length net dummy} and region nets
proc tupra::ladder::row_plan {cell index type} {
    variable segments
    set device [dict get $cell bypass_$type]
    set fingers [dict get $device fingers]
    set l [dict get $device l]
    lassign [lindex $segments $index] left right
    set gate [expr {$type eq "n" ? "b${index}b" : "b$index"}]
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set gates {}
    set regions {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend regions [expr {$i % 2 == 0 ? $left : $right}]
        if {$i < $fingers} {
            lappend gates [list $l $gate]
        }
    }
    tupra::mos::with_dummies $gates $regions [dict get $cell dummies] $rail
}

# Devices of the cell as {name model drain gate source body w l fingers}
proc tupra::ladder::devices {cell} {
    variable segments
    set result {}
    foreach index {0 1 2} {
        lassign [lindex $segments $index] left right
        foreach type {n p} {
            set device [dict get $cell bypass_$type]
            set fingers [dict get $device fingers]
            set gate [expr {$type eq "n" ? "b${index}b" : "b$index"}]
            set body [expr {$type eq "n" ? "vss" : "vdd"}]
            lappend result [list bypass_$type$index [dict get $device device] $left $gate $right $body \
                [expr {[dict get $device w] * $fingers}] [dict get $device l] $fingers]
        }
    }
    foreach index {0 1 2} {
        foreach type {n p} {
            set device [dict get $cell bypass_$type]
            set body [expr {$type eq "n" ? "vss" : "vdd"}]
            lassign [row_plan $cell $index $type] gates regions
            set count 0
            foreach dummy [tupra::mos::live_dummies $gates $regions] {
                lassign $dummy drain gate source
                lappend result [list dummy_$type${index}_[incr count] [dict get $device device] \
                    $drain $gate $source $body [dict get $device w] [dict get $device l] 1]
            }
        }
    }
    return $result
}

# SPICE lines of the three segments of 1, 2 and 4 units
proc tupra::ladder::resistors {cell} {
    variable segments
    set unit [dict get $cell unit]
    set lines {}
    foreach index {0 1 2} {
        lassign [lindex $segments $index] from to
        lappend lines {*}[tupra::resistor::netlist seg$index $from $to vss \
            [dict get $unit w] [dict get $unit l] [expr {[dict get $unit bodies] << $index}]]
    }
    return $lines
}

# Centre of a pad rectangle, on the grid
proc tupra::ladder::centre {rectangle} {
    lassign $rectangle x0 y0 x1 y1
    list [expr {(($x0 + $x1) / 10) * 5}] [expr {(($y0 + $y1) / 10) * 5}]
}

# Draw one bypass gate from its left edge x and return its extent, the x of
# its gate contacts and its source and drain columns as {net x}
proc tupra::ladder::bypass {cell index x plan} {
    set pad 300
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set half_track [expr {[tupra::rule Mn.a] / 2}]
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set bar_length [expr {([tupra::rule Mn.d] / [tupra::rule Mn.a] + 9) / 10 * 10}]
    set ports [ports $cell]
    set gap [expr {max([tupra::mos::gap [dict get $cell bypass_n w]], [tupra::mos::gap [dict get $cell bypass_p w]])}]
    variable rail
    set contacted [tupra::mos::contacted]
    set field [field]
    set rail_bottom [dict get $plan rail_bottom]

    # Draw both rows, each strip centred in its contacted box
    set rows {}
    foreach type {n p} bottom [list [dict get $plan n_bottom] [dict get $plan p_bottom]] side {below above} {
        set w [dict get $cell bypass_$type w]
        set strip [expr {$bottom + ($contacted > $w ? ($contacted - $w) / 10 * 5 : 0)}]
        lassign [row_plan $cell $index $type] gates regions
        dict set rows $type [tupra::mos::row $type $x $strip $w $gates $regions $side [dict create gap $gap]]
        dict set rows $type strip $strip
    }
    set x1 [dict get $rows n x1]

    # Run a gate bar over each row's real fingers to a contact east of the
    # rows, each contact with its own Metal2 bar long enough for Mn.d
    set contact_x [expr {$x1 - [tupra::rule Cnt.c] + [tupra::rule M1.b] + $pad / 2}]
    foreach type {n p} bar_y [list [dict get $plan bar_n_y] [dict get $plan bar_p_y]] net [list b${index}b b$index] {
        set row [dict get $rows $type]
        set strip [dict get $row strip]
        set w [dict get $cell bypass_$type w]
        set real {}
        foreach gate [dict get $row gates] {
            lassign $gate - gx0 gx1 dummy
            if {$dummy} continue
            lappend real [list $gx0 $gx1]
            if {$type eq "n"} {
                tupra::draw::rect poly $gx0 [expr {$strip + $w}] $gx1 [expr {$bar_y + $pad / 2}]
            } else {
                tupra::draw::rect poly $gx0 [expr {$bar_y - $pad / 2}] $gx1 $strip
            }
        }
        tupra::draw::rect poly [lindex $real 0 0] [expr {$bar_y - $pad / 2}] \
            [expr {$contact_x + $pad / 2}] [expr {$bar_y + $pad / 2}]
        tupra::draw::poly_via $contact_x $bar_y
        tupra::draw::pin $net [expr {[lsearch $ports $net] + 1}] m2 \
            [expr {$contact_x + $via_half - $bar_length}] [expr {$bar_y - $half_track}] \
            [expr {$contact_x + $via_half}] [expr {$bar_y + $half_track}]
    }

    # Run the source and drain columns through both rows, and the outer
    # regions of dummies to their rails
    set n_row [dict get $rows n]
    set p_row [dict get $rows p]
    set columns {}
    foreach n_region [dict get $n_row regions] p_region [dict get $p_row regions] {
        lassign $n_region n_net column_x
        set p_net [lindex $p_region 0]
        if {$n_net eq "vss"} {
            tupra::draw::rect m1 [expr {$column_x - $half_cut}] $rail \
                [expr {$column_x + $half_cut}] [expr {[dict get $n_row y1] - 20}]
        }
        if {$p_net eq "vdd"} {
            tupra::draw::rect m1 [expr {$column_x - $half_cut}] [expr {[dict get $p_row y0] + 20}] \
                [expr {$column_x + $half_cut}] $rail_bottom
        }
        if {$n_net eq $p_net} {
            tupra::draw::rect m1 [expr {$column_x - $half_cut}] \
                [expr {min([dict get $n_row y0] + 20, [dict get $field low_y])}] [expr {$column_x + $half_cut}] \
                [expr {max([dict get $p_row y1] - 20, [dict get $field high_y])}]
            lappend columns [list $n_net $column_x]
        }
    }
    dict create x0 $x x1 $x1 contact_x $contact_x columns $columns
}

# Draw the cell and return its boundary {x0 y0 x1 y1}
proc tupra::ladder::draw {cell} {
    variable pitch
    variable rail
    variable well_bottom
    variable a_y
    variable a_x
    variable row_start
    variable field_gap
    variable east_margin
    variable segments
    set plan [vertical $cell]
    set field [field]
    set ports [ports $cell]
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set half_track [expr {[tupra::rule Mn.a] / 2}]
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set unit [dict get $cell unit]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set low_y [dict get $field low_y]
    set high_y [dict get $field high_y]
    set poly_bottom [dict get $field poly_bottom]
    set poly_top [dict get $field poly_top]
    set stub 300

    # The nodes a and node2 run on the lower Metal2 track and node1 and y on
    # the upper one. Segment 1 hangs from the top of its field, so that
    # each segment's first pad lies on its node's track.
    set level [dict create a $low_y node1 $high_y node2 $low_y y $high_y]

    # Place bypass gates and segments from west to east
    set x $row_start
    set gates {}
    set chains {}
    set wells {}
    foreach index {0 1 2} {
        set gate [bypass $cell $index $x $plan]
        lappend gates $gate
        lappend wells [list [expr {$index == 0 ? 0 : [dict get $gate x0] - [tupra::rule NW.c]}] \
            [expr {[dict get $gate x1] + [tupra::rule NW.c]}]]
        set poly_x [expr {[dict get $gate x1] + $field_gap}]

        # Draw segment 1 upside down
        set count [expr {[dict get $unit bodies] << $index}]
        set mirror [expr {$index == 1 ? $poly_bottom + $poly_top : ""}]
        set tupra::draw::flip $mirror
        set chain [tupra::resistor::chain $poly_x $poly_bottom $w $l $count n]
        set tupra::draw::flip {}
        if {$mirror ne ""} {
            dict set chain ends [lmap end [dict get $chain ends] {
                lassign $end ex0 ey0 ex1 ey1
                list $ex0 [expr {$mirror - $ey1}] $ex1 [expr {$mirror - $ey0}]
            }]
        }
        lappend chains $chain
        set x [expr {[lindex [dict get $chain poly] 2] + $field_gap}]
    }
    set width [expr {[lindex [dict get [lindex $chains end] poly] 2] + $east_margin}]

    # Put a via on each source and drain column at its node's track
    foreach gate $gates {
        foreach column [dict get $gate columns] {
            lassign $column net column_x
            tupra::draw::via1 $column_x [dict get $level $net]
        }
    }

    # Put a via on each segment's first pad, which lies on its node's track,
    # and raise a Metal2 riser from its last pad to the next node's track
    set first_x {}
    foreach chain $chains index {0 1 2} {
        lassign [lindex $segments $index] from to
        lassign [dict get $chain ends] first last
        lassign [centre $first] fx fy
        tupra::draw::via1 $fx $fy
        lappend first_x $fx
        lassign [centre $last] lx ly
        tupra::draw::via1 $lx $ly
        set y [dict get $level $to]
        tupra::draw::rect m2 [expr {$lx - $half_track}] [expr {min($ly, $y) - $via_half}] \
            [expr {$lx + $half_track}] [expr {max($ly, $y) + $via_half}]
    }

    # Draw the node tracks. Node a rises west of the rows to a pin as tall as
    # the delay cell's, and y runs out to the east edge as its pin.
    tupra::draw::rect m2 [expr {$a_x - $half_track}] [expr {$low_y - $half_track}] \
        [expr {[lindex $first_x 0] + $via_half}] [expr {$low_y + $half_track}]
    tupra::draw::rect m2 [expr {$a_x - $half_track}] [expr {$low_y - $half_track}] \
        [expr {$a_x + $half_track}] [expr {$a_y + $stub / 2}]
    tupra::draw::pin a [expr {[lsearch $ports a] + 1}] m2 0 [expr {$a_y - $stub / 2}] \
        [expr {$a_x + $half_track}] [expr {$a_y + $stub / 2}]
    foreach net {node1 node2 y} index {0 1 2} {
        set xs [lmap column [dict get [lindex $gates $index] columns] {
            if {[lindex $column 0] ne $net} continue
            lindex $column 1
        }]
        set x0 [expr {[lindex [lsort -integer $xs] 0] - $via_half}]
        set y [dict get $level $net]
        if {$net eq "y"} {
            tupra::draw::pin y [expr {[lsearch $ports y] + 1}] m2 $x0 [expr {$y - $half_track}] \
                $width [expr {$y + $half_track}]
        } else {
            tupra::draw::rect m2 $x0 [expr {$y - $half_track}] \
                [expr {[lindex $first_x [expr {$index + 1}]] + $via_half}] [expr {$y + $half_track}]
        }
    }

    # Draw the rails with their taps. The n-well and its tap cover the bypass
    # gates only.
    set rail_bottom [dict get $plan rail_bottom]
    tupra::draw::p_tap 0 $width $rail
    set n_tap_top [expr {$pitch - [tupra::rule NW.e]}]
    foreach well $wells {
        lassign $well well_x0 well_x1
        tupra::draw::rect nwell $well_x0 $well_bottom $well_x1 $pitch
        tupra::draw::n_tap $well_x0 $well_x1 $pitch $rail
    }
    tupra::draw::pin vdd [expr {[lsearch $ports vdd] + 1}] m1 0 $rail_bottom $width [expr {$n_tap_top + 20}]
    tupra::draw::pin vss [expr {[lsearch $ports vss] + 1}] m1 0 0 $width $rail

    list 0 0 $width $pitch
}
