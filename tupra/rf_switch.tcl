# Series and shunt RF switch

namespace eval tupra::rf_switch {
    variable groups {series shunt}

    # Space from the west and east edges to the rows, as in the mux leaf
    variable row_margin 400

    # Height of the vss rail over its p-tap, and space from the north bars
    # to the north edge
    variable rail 340
    variable top_margin 150

    # Least height of a carrier bus, which the rfin and rfout pins take
    variable bus_least 1000
}

# Check the dict and return it with lengths in nm
proc tupra::rf_switch::check {value} {
    variable groups
    variable bus_least
    tupra::dict::keys $value "" {name primitive ring rows dummies series shunt} {height}
    set result [dict create \
        name [dict get $value name] \
        primitive rf_switch \
        ring [tupra::dict::ring [dict get $value ring]] \
        rows [tupra::dict::count [dict get $value rows] rows 1 8] \
        dummies [tupra::dict::count [dict get $value dummies] dummies 1 4]]
    set ring [dict get $result ring]
    if {$ring ne "none" && ([dict get $ring type] ne "ptap" || "s" ni [dict get $ring sides])} {
        tupra::dict::fail ring "an RF switch takes a ptap ring contacted on its south side, next to the vss rail"
    }
    if {[dict get $result rows] != 1} {
        tupra::dict::fail rows "the RF switch draws each device in one row only"
    }
    foreach group $groups {
        dict set result $group [tupra::dict::device [dict get $value $group] $group sg13_lv_nmos \
            [tupra::rule Act.a]]
    }

    # Check the buses, whose height the wider row sets
    set plan [vertical $result]

    # A height raises the boundary, and the gate straps with it, so that the
    # switch stands in a row of row cells
    dict set result height [dict get $plan height]
    if {[dict exists $value height]} {
        set height [tupra::dict::length [dict get $value height] height]
        if {$height < [dict get $plan height]} {
            tupra::dict::fail height "[format %g [expr {$height / 1000.0}]] um is under the\
                [format %g [expr {[dict get $plan height] / 1000.0}]] um that the switch takes"
        }
        dict set result height $height
    }
    set bus [expr {[dict get $plan mid] - [tupra::rule Mn.e] / 2 - [dict get $plan c0]}]
    if {$bus < $bus_least} {
        set key [expr {[dict get $result shunt w] > [dict get $result series w] ? "shunt" : "series"}]
        tupra::dict::fail $key.w "[format %g [expr {[dict get $result $key w] / 1000.0}]] um leaves carrier\
            buses of [format %g [expr {$bus / 1000.0}]] um, under the [format %g [expr {$bus_least / 1000.0}]] um\
            of the rfin and rfout pins"
    }
    return $result
}

proc tupra::rf_switch::ports {cell} {
    return {rfin rfout gs gsh vss}
}

# Nets of a group as {first other gate}: the series device alternates rfin
# and rfout from the west, the shunt vss and rfout, so that rfout carries
# the fewer shunt regions
proc tupra::rf_switch::nets {group} {
    if {$group eq "series"} {return {rfin rfout gs}}
    return {vss rfout gsh}
}

# Plan one row: gates {length net dummy} and region nets
proc tupra::rf_switch::row_plan {cell group} {
    set device [dict get $cell $group]
    set fingers [dict get $device fingers]
    lassign [nets $group] first other gate
    set gates {}
    set regions {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend regions [expr {$i % 2 == 0 ? $first : $other}]
        if {$i < $fingers} {
            lappend gates [list [dict get $device l] $gate]
        }
    }
    tupra::mos::with_dummies $gates $regions [dict get $cell dummies] vss
}

# Devices of the cell as {name model drain gate source body w l fingers}
proc tupra::rf_switch::devices {cell} {
    variable groups
    set result {}
    foreach {group drain source} {series rfin rfout shunt rfout vss} {
        set device [dict get $cell $group]
        set fingers [dict get $device fingers]
        set gate [lindex [nets $group] 2]
        lappend result [list $group [dict get $device device] $drain $gate $source vss \
            [expr {[dict get $device w] * $fingers}] [dict get $device l] $fingers]
    }
    foreach group $groups {
        set device [dict get $cell $group]
        lassign [row_plan $cell $group] gates regions
        set index 0
        foreach dummy [tupra::mos::live_dummies $gates $regions] {
            lassign $dummy drain gate source
            lappend result [list dummy_$group[incr index] [dict get $device device] \
                $drain $gate $source vss [dict get $device w] [dict get $device l] 1]
        }
    }
    return $result
}

# Heights of the rows, the buses and the gate bars.
#
# Both rows stand in one frame as high as the wider. Every region column
# spans the frame's contact column, so that a narrower row reaches both
# buses, and the gate bars keep clear of the columns and buses below and
# above them.
proc tupra::rf_switch::vertical {cell} {
    variable rail
    variable top_margin
    set contacted [tupra::mos::contacted]
    set frame_w [expr {max([dict get $cell series w], [dict get $cell shunt w], $contacted)}]
    lassign [tupra::draw::cuts $frame_w [tupra::rule Cnt.c]] count span
    set inset [expr {(($frame_w - $span) / 10) * 5}]
    set cap [tupra::rule M1.c1]
    set cut [tupra::rule Cnt.a]
    set space [expr {max([tupra::rule M1.e], [tupra::rule Mn.e])}]

    # Stack the south bar on the rail, then the frame
    set cut_top [expr {min(-[tupra::rule Cnt.e], $inset - 2 * $cap - $space)}]
    set bar_bottom [expr {$cut_top - $cut - $cap}]
    set frame_y [expr {$rail + [tupra::rule M1.e] - $bar_bottom}]
    set frame_y1 [expr {$frame_y + $frame_w}]
    set c0 [expr {$frame_y + $inset - $cap}]
    set c1 [expr {$c0 + $span + 2 * $cap}]
    set south_cut [expr {$frame_y + $cut_top - $cut}]

    # Put the north bar over the frame
    set north_cut [expr {max($frame_y1 + [tupra::rule Cnt.e], $c1 + $space + $cap)}]
    set height [expr {$north_cut + $cut + $cap + $top_margin}]

    dict create frame_y $frame_y frame_w $frame_w c0 $c0 c1 $c1 \
        mid [expr {(($c0 + $c1) / 10) * 5}] \
        south_cut $south_cut north_cut $north_cut height $height
}

# Bands of the two buses as {y0 y1}: rfout above, rfin and vss below
proc tupra::rf_switch::band {plan net} {
    set half [expr {[tupra::rule Mn.e] / 2}]
    set mid [dict get $plan mid]
    if {$net eq "rfout"} {
        return [list [expr {$mid + $half}] [dict get $plan c1]]
    }
    list [dict get $plan c0] [expr {$mid - $half}]
}

# Column of Via1 cuts on a region column, inside one bus band
proc tupra::rf_switch::via_column {x band} {
    lassign $band y0 y1
    set half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c]}]
    set inset [expr {[tupra::rule V1.c1] - 5}]
    tupra::draw::rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    tupra::draw::rect via1 [expr {$x - $half + 5}] [expr {$y0 + $inset}] \
        [expr {$x + $half - 5}] [expr {$y1 - $inset}]
}

# Contacted gate bar: poly over the gates, Metal1 and Metal2 over the
# poly contacts, joined by Via1 from via_x0 on. Returns the Metal2 box.
proc tupra::rf_switch::gate_bar {poly_x0 poly_x1 metal_x0 metal_x1 cut_y {via_x0 ""}} {
    set cut [tupra::rule Cnt.a]
    set enclosure [tupra::rule Cnt.d]
    set cap [tupra::rule M1.c1]
    lassign [tupra::draw::cuts [expr {$poly_x1 - $poly_x0}] $enclosure] count span
    set start [expr {$poly_x0 + (($poly_x1 - $poly_x0 - $span) / 10) * 5}]
    tupra::draw::rect poly $poly_x0 [expr {$cut_y - $enclosure}] $poly_x1 [expr {$cut_y + $cut + $enclosure}]
    tupra::draw::rect pc $start $cut_y [expr {$start + $span}] [expr {$cut_y + $cut}]
    set y0 [expr {$cut_y - $cap}]
    set y1 [expr {$cut_y + $cut + $cap}]
    tupra::draw::rect m1 $metal_x0 $y0 $metal_x1 $y1
    tupra::draw::rect m2 $metal_x0 $y0 $metal_x1 $y1
    set middle [expr {(($y0 + $y1) / 10) * 5}]
    set half [expr {[tupra::rule V1.a] / 2 + 5}]
    if {$via_x0 eq ""} {set via_x0 [expr {$metal_x0 + $cap - 5}]}
    tupra::draw::rect via1 $via_x0 [expr {$middle - $half}] \
        [expr {$metal_x1 - $cap + 5}] [expr {$middle + $half}]
    list $metal_x0 $y0 $metal_x1 $y1
}

# Draw the cell and return its boundary {x0 y0 x1 y1}
proc tupra::rf_switch::draw {cell} {
    variable groups
    variable row_margin
    variable rail
    set plan [vertical $cell]
    dict with plan {}
    set ports [ports $cell]
    set dummies [dict get $cell dummies]
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set via2_half [expr {[tupra::rule V2.a] / 2 + [tupra::rule V2.c]}]
    set via2_reach [expr {[tupra::rule V2.a] / 2 + [tupra::rule Mn.c1]}]
    set m3_half [expr {[tupra::rule Mn.a] / 2}]
    set m1_space [tupra::rule M1.e]

    # Place the rows side by side, series to the west, centred in the frame
    set x $row_margin
    set rows {}
    foreach group $groups {
        set w [dict get $cell $group w]
        lassign [row_plan $cell $group] gates regions
        set y [expr {$frame_y + (($frame_w - $w) / 10) * 5}]
        set options [dict create gap [tupra::mos::gap $w]]
        dict set rows $group [tupra::mos::row n $x $y $w $gates $regions below $options]
        set x [expr {[dict get $rows $group x1] + [tupra::rule Act.b]}]
    }
    set width [expr {$x - [tupra::rule Act.b] + $row_margin}]

    # Strap the end regions down to the rail and the others across the
    # frame, each with Via1 to its bus
    set taps {}
    foreach group $groups {
        set info [dict get $rows $group]
        set region_list [dict get $info regions]
        set count [expr {[llength $region_list] - 1}]
        set index 0
        foreach region $region_list {
            lassign $region net centre
            set outer [expr {$index < $dummies || $index > $count - $dummies}]
            if {$outer} {
                tupra::draw::rect m1 [expr {$centre - $half_cut}] $rail [expr {$centre + $half_cut}] $c1
            } else {
                tupra::draw::rect m1 [expr {$centre - $half_cut}] $c0 [expr {$centre + $half_cut}] $c1
            }
            if {!$outer || $group eq "shunt"} {
                via_column $centre [band $plan $net]
                dict lappend taps $group.$net $centre
            }
            incr index
        }
    }

    # Lay the carrier and vss buses
    set reach [expr {[tupra::rule V1.a] / 2 + [tupra::rule Mn.c1]}]
    set rfout_xs [lsort -integer [concat [dict get $taps series.rfout] [dict get $taps shunt.rfout]]]
    set shunt_vss [lsort -integer [dict get $taps shunt.vss]]
    lassign [band $plan rfout] a0 a1
    lassign [band $plan vss] b0 b1
    tupra::draw::rect m2 [expr {[lindex $rfout_xs 0] - $reach}] $a0 $width $a1
    tupra::draw::rect m2 [expr {[lindex $shunt_vss 0] - $reach}] $b0 [expr {[lindex $shunt_vss end] + $reach}] $b1
    set rfin_xs [lsort -integer [dict get $taps series.rfin]]
    tupra::draw::pin rfin [expr {[lsearch $ports rfin] + 1}] m2 0 $b0 [expr {[lindex $rfin_xs end] + $reach}] $b1
    tupra::draw::pin rfout [expr {[lsearch $ports rfout] + 1}] m2 [expr {[lindex $rfout_xs end] + $reach}] $a0 $width $a1

    # Close a gate ring round each device. Contacted bars at both ends of
    # the fingers are joined by Metal3 at both ends of the bars, and the west
    # side runs on to the north edge to take the gate from above.
    foreach group $groups {
        set info [dict get $rows $group]
        set region_list [dict get $info regions]
        set gate_list [dict get $info gates]
        set count [llength $gate_list]
        set poly_x0 [expr {[lindex $gate_list [expr {$dummies - 1}] 2] + [tupra::rule Gat.b]}]
        set poly_x1 [expr {[lindex $gate_list [expr {$count - $dummies}] 1] - [tupra::rule Gat.b]}]
        set metal_x0 [expr {[lindex $region_list [expr {$dummies - 1}] 1] + $half_cut + $m1_space}]
        set metal_x1 [expr {[lindex $region_list [expr {$count - $dummies + 1}] 1] - $half_cut - $m1_space}]

        # Run the real gates from bar to bar
        foreach gate [lrange $gate_list $dummies [expr {$count - $dummies - 1}]] {
            lassign $gate net gx0 gx1
            tupra::draw::rect poly $gx0 [expr {$south_cut - [tupra::rule Cnt.d]}] \
                $gx1 [expr {$north_cut + [tupra::rule Cnt.a] + [tupra::rule Cnt.d]}]
        }
        set side_x0 [expr {$metal_x0 + $reach}]
        set side_x1 [expr {$metal_x1 - $reach}]

        # The gate label needs bare Metal2 beside the Via2 of the north bar,
        # since Magic moves a label over a via to the upper metal
        set label_x [expr {$side_x0 + $via2_half + [tupra::rule V2.c1]}]
        set south [gate_bar $poly_x0 $poly_x1 $metal_x0 $metal_x1 $south_cut]
        set north [gate_bar $poly_x0 $poly_x1 $metal_x0 $metal_x1 $north_cut \
            [expr {$label_x + 200}]]
        set south_y [expr {(([lindex $south 1] + [lindex $south 3]) / 10) * 5}]
        set north_y [expr {(([lindex $north 1] + [lindex $north 3]) / 10) * 5}]
        foreach side [list $side_x0 $side_x1] {
            tupra::draw::centred via2 $side $south_y [expr {2 * $via2_half}] [expr {2 * $via2_half}]
            tupra::draw::centred via2 $side $north_y [expr {2 * $via2_half}] [expr {2 * $via2_half}]
            set top [expr {$side == $side_x0 ? [dict get $cell height] : $north_y + $via2_reach}]
            tupra::draw::rect m3 [expr {$side - $m3_half}] [expr {$south_y - $via2_reach}] \
                [expr {$side + $m3_half}] $top
        }
        set gate [lindex [nets $group] 2]
        lassign $north x0 y0 x1 y1
        tupra::draw::pin $gate [expr {[lsearch $ports $gate] + 1}] m2 $label_x $y0 $x1 $y1
    }

    # Draw the vss rail over its p-tap, kept in from the edges as in the delay cell
    tupra::draw::p_tap 0 $width $rail
    tupra::draw::pin vss [expr {[lsearch $ports vss] + 1}] m1 0 0 $width $rail

    list 0 0 $width [dict get $cell height]
}
