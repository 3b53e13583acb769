# Transmission gate pair

namespace eval tupra::mux_leaf {
    variable groups {n sg13_lv_nmos p sg13_lv_pmos}

    # Height, rails and taps of the delay cell, so that both abut in one row
    variable pitch 5660
    variable rail 340
    variable well_bottom 2330

    # Metal2 levels of the pins: y and b at the edges low down, a and the top
    # of the b loop under the vdd rail
    variable edge_y 665
    variable b_low 1075
    variable top_y 4730

    # Centre of the b loop's Metal2 riser, which stays Mn.b clear of the pins
    # at a west neighbour's edge, and the least space from the edge to the rows
    variable loop_x 315
    variable row_margin 400
}

# Check the dict and return it with lengths in nm
proc tupra::mux_leaf::check {value} {
    variable groups
    tupra::dict::keys $value "" {name primitive ring rows dummies n p}
    set result [dict create \
        name [dict get $value name] \
        primitive mux_leaf \
        ring [tupra::dict::ring [dict get $value ring]] \
        rows [tupra::dict::count [dict get $value rows] rows 1 8] \
        dummies [tupra::dict::count [dict get $value dummies] dummies 0 4]]
    set ring [dict get $result ring]
    if {$ring ne "none" && ([dict get $ring type] ne "ptap" || "s" ni [dict get $ring sides])} {
        tupra::dict::fail ring "a mux leaf takes a ptap ring contacted on its south side, next to the vss rail"
    }
    if {[dict get $result rows] != 1} {
        tupra::dict::fail rows "the mux leaf draws its gates in one row only"
    }

    # Both gates share n and p; the kit's least width is Act.a
    foreach {group model} $groups {
        dict set result $group [tupra::dict::device [dict get $value $group] $group $model \
            [tupra::rule Act.a] 16]
    }
    foreach key {l fingers} {
        if {[dict get $result p $key] != [dict get $result n $key]} {
            tupra::dict::fail p.$key "must equal n.$key, because the gates run straight through both rows"
        }
    }
    set plan [vertical $result]
    if {[dict get $plan p_top] > [dict get $plan p_limit]} {
        tupra::dict::fail p.w "n.w and p.w together do not fit the [expr {$tupra::mux_leaf::pitch / 1000.0}] um cell"
    }
    return $result
}

proc tupra::mux_leaf::ports {cell} {
    return {a b s sb y vdd vss}
}

# Plan one row: gates {length net dummy} and region nets.
#
# Gate A (a to y) stands left of the shared y region and gate B (b to y)
# right of it. The PMOS row holds gate B on the left, so that each gate
# column carries one net in both rows: s on the left, sb on the right.
proc tupra::mux_leaf::row_plan {cell type} {
    set fingers [dict get $cell n fingers]
    set l [dict get $cell n l]
    if {$type eq "n"} {
        lassign {a b vss} left right rail
    } else {
        lassign {b a vdd} left right rail
    }
    set gates {}
    set regions {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend regions [expr {($fingers - $i) % 2 == 0 ? "y" : $left}]
        if {$i < $fingers} {
            lappend gates [list $l s]
        }
    }
    for {set j 1} {$j <= $fingers} {incr j} {
        lappend gates [list $l sb]
        lappend regions [expr {$j % 2 == 0 ? "y" : $right}]
    }
    tupra::mos::with_dummies $gates $regions [dict get $cell dummies] $rail
}

# Devices of the cell as {name model drain gate source body w l fingers}
proc tupra::mux_leaf::devices {cell} {
    set result {}
    foreach {name type drain gate} {gate_a_n n a s gate_a_p p a sb gate_b_n n b sb gate_b_p p b s} {
        set device [dict get $cell $type]
        set fingers [dict get $device fingers]
        set body [expr {$type eq "n" ? "vss" : "vdd"}]
        lappend result [list $name [dict get $device device] $drain $gate y $body \
            [expr {[dict get $device w] * $fingers}] [dict get $device l] $fingers]
    }
    foreach type {n p} {
        set device [dict get $cell $type]
        set body [expr {$type eq "n" ? "vss" : "vdd"}]
        lassign [row_plan $cell $type] gates regions
        set index 0
        foreach dummy [tupra::mos::live_dummies $gates $regions] {
            lassign $dummy drain gate source
            lappend result [list dummy_$type[incr index] [dict get $device device] \
                $drain $gate $source $body [dict get $device w] [dict get $device l] 1]
        }
    }
    return $result
}

# Gate to contact space shared by both rows, so that their gates line up
proc tupra::mux_leaf::gap {cell} {
    expr {max([tupra::mos::gap [dict get $cell n w]], [tupra::mos::gap [dict get $cell p w]])}
}

# Heights of the rows and of the channel levels between them.
#
# From the NMOS row up: the sb contact, the a track and the s contact, each
# clear of the straps that end next to it.
proc tupra::mux_leaf::vertical {cell} {
    variable rail
    variable well_bottom
    variable pitch
    set contacted [tupra::mos::contacted]
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set pad_half 150
    set m1_space [tupra::rule M1.b]
    set n_box [expr {max([dict get $cell n w], $contacted)}]
    set p_box [expr {max([dict get $cell p w], $contacted)}]

    set n_bottom 1300
    set n_top [expr {$n_bottom + $n_box}]
    set sb_y [expr {$n_top + $m1_space + $pad_half - 20}]
    set a_y [expr {$sb_y + $pad_half + $m1_space + $via_half}]
    set s_y [expr {$a_y + $via_half + $m1_space + $pad_half}]
    set p_bottom [expr {max($s_y + $pad_half + $m1_space - 20, $well_bottom + [tupra::rule NW.c])}]
    set p_top [expr {$p_bottom + $p_box}]

    # Jogs over the PMOS row stay clear of the vdd rail, as in the delay cell
    set jog_clear [expr {[tupra::rule Cnt.e] + [tupra::rule Cnt.a] + [tupra::rule Cnt.d] + [tupra::rule Gat.d]}]
    set rail_bottom [expr {$pitch - [tupra::rule NW.e] + 20 - $rail}]
    dict create n_bottom $n_bottom n_top $n_top sb_y $sb_y a_y $a_y s_y $s_y \
        p_bottom $p_bottom p_top $p_top p_limit [expr {$rail_bottom - $jog_clear - 20}] \
        rail_bottom $rail_bottom
}

# Draw the cell and return its boundary {x0 y0 x1 y1}
proc tupra::mux_leaf::draw {cell} {
    variable pitch
    variable rail
    variable well_bottom
    variable edge_y
    variable b_low
    variable top_y
    variable loop_x
    variable row_margin
    set plan [vertical $cell]
    dict with plan {}
    set ports [ports $cell]
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set track [tupra::rule Mn.a]
    set half_track [expr {$track / 2}]
    set pad 300
    set m1_space [tupra::rule M1.b]
    set bar_length [expr {([tupra::rule Mn.d] / $track + 9) / 10 * 10}]
    set fingers [dict get $cell n fingers]
    set dummies [dict get $cell dummies]
    set l [dict get $cell n l]
    set gap [gap $cell]

    # The y region between the gates holds a Metal1 column with a gate
    # contact on each side, so it is stretched until both clear it
    set y_index [expr {$dummies + $fingers}]
    set y_length [expr {2 * ($pad / 2 + $m1_space + $half_cut) - $l}]
    set extra [expr {max(0, $y_length - [tupra::mos::inner_region $gap])}]
    set extra [expr {(($extra + 9) / 10) * 10}]
    set options [dict create gap $gap stretch [dict create $y_index $extra]]

    # Start the rows so that the a and y tracks clear the b loop
    lassign [row_plan $cell n] gates regions
    set placed [tupra::mos::place 0 $gates $regions $gap [dict get $options stretch]]
    set first [lindex [dict get $placed regions] $dummies 1]
    set x0 [expr {max($row_margin, $loop_x + $half_track + [tupra::rule Mn.b] + $via_half - $first)}]

    # Rows
    set w [dict get $cell n w]
    set n_strip [expr {$n_bottom + ([tupra::mos::contacted] > $w ? ([tupra::mos::contacted] - $w) / 10 * 5 : 0)}]
    set n_row [tupra::mos::row n $x0 $n_strip $w $gates $regions below $options]
    lassign [row_plan $cell p] p_gates p_regions
    set w [dict get $cell p w]
    set p_strip [expr {$p_bottom + ([tupra::mos::contacted] > $w ? ([tupra::mos::contacted] - $w) / 10 * 5 : 0)}]
    set p_row [tupra::mos::row p $x0 $p_strip $w $p_gates $p_regions above $options]
    set width [expr {[dict get $n_row x1] + $row_margin}]

    # Real gates run straight from one row to the other
    set s_gates {}
    set sb_gates {}
    foreach gate [dict get $n_row gates] {
        lassign $gate net gx0 gx1 dummy
        if {$dummy} continue
        tupra::draw::rect poly $gx0 $n_strip $gx1 [expr {$p_strip + [dict get $cell p w]}]
        lappend ${net}_gates [list $gx0 $gx1]
    }

    # Gate contacts next to the y region, joined to the other fingers by a
    # poly bar, each with a Metal2 bar long enough for Mn.d
    foreach net {s sb} y [list $s_y $sb_y] {
        set group [set ${net}_gates]
        set x0_bar [lindex $group 0 0]
        set x1_bar [lindex $group end 1]
        tupra::draw::rect poly $x0_bar [expr {$y - $pad / 2}] $x1_bar [expr {$y + $pad / 2}]
        if {$net eq "s"} {
            set x [expr {([lindex $group end 0] + [lindex $group end 1]) / 2}]
            set bar [list [expr {$x - $via_half}] [expr {$x - $via_half + $bar_length}]]
        } else {
            set x [expr {([lindex $group 0 0] + [lindex $group 0 1]) / 2}]
            set bar [list [expr {$x + $via_half - $bar_length}] [expr {$x + $via_half}]]
        }
        set x [expr {($x / 5) * 5}]
        tupra::draw::poly_via $x $y
        lassign $bar bx0 bx1
        tupra::draw::pin $net [expr {[lsearch $ports $net] + 1}] m2 \
            [expr {($bx0 / 5) * 5}] [expr {$y - $half_track}] [expr {($bx1 / 5) * 5}] [expr {$y + $half_track}]
    }

    # Straps of each region column: rails, the a track, the b loop and the
    # y column between the rows
    set n_regions [dict get $n_row regions]
    set p_regions [dict get $p_row regions]
    set n_y0 [dict get $n_row y0]
    set n_y1 [dict get $n_row y1]
    set p_y0 [dict get $p_row y0]
    set p_y1 [dict get $p_row y1]
    set a_xs {}
    set b_low_xs {}
    set b_top_xs {}
    set a_top_xs {}
    set y_xs {}
    set rail_top $rail
    foreach n_region $n_regions p_region $p_regions {
        lassign $n_region n_net x
        set p_net [lindex $p_region 0]
        switch -- $n_net {
            vss {
                tupra::draw::rect m1 [expr {$x - $half_cut}] $rail_top [expr {$x + $half_cut}] [expr {$n_y1 - 20}]
            }
            a {
                tupra::draw::rect m1 [expr {$x - $half_cut}] [expr {$n_y0 + 20}] [expr {$x + $half_cut}] $a_y
                tupra::draw::via1 $x $a_y
                lappend a_xs $x
            }
            b {
                tupra::draw::rect m1 [expr {$x - $half_cut}] $b_low [expr {$x + $half_cut}] [expr {$n_y1 - 20}]
                tupra::draw::via1 $x $b_low
                lappend b_low_xs $x
            }
            y {
                tupra::draw::rect m1 [expr {$x - $half_cut}] [expr {$n_y0 + 20}] [expr {$x + $half_cut}] [expr {$p_y1 - 20}]
                tupra::draw::rect m1 [expr {$x - $half_cut}] $edge_y [expr {$x + $half_cut}] $n_y1
                tupra::draw::via1 $x $edge_y
                lappend y_xs $x
            }
        }
        switch -- $p_net {
            vdd {
                tupra::draw::rect m1 [expr {$x - $half_cut}] [expr {$p_y0 + 20}] [expr {$x + $half_cut}] $rail_bottom
            }
            a {
                tupra::draw::rect m1 [expr {$x - $half_cut}] $a_y [expr {$x + $half_cut}] $top_y
                tupra::draw::via1 $x $a_y
                tupra::draw::via1 $x $top_y
                lappend a_xs $x
                lappend a_top_xs $x
            }
            b {
                tupra::draw::rect m1 [expr {$x - $half_cut}] [expr {$p_y0 + 20}] [expr {$x + $half_cut}] $top_y
                tupra::draw::via1 $x $top_y
                lappend b_top_xs $x
            }
        }
    }

    # a: the track between the rows and the pin under the vdd rail to the east edge
    set a_xs [lsort -integer $a_xs]
    tupra::draw::rect m2 [expr {[lindex $a_xs 0] - $via_half}] [expr {$a_y - $half_track}] \
        [expr {[lindex $a_xs end] + $via_half}] [expr {$a_y + $half_track}]
    set a_top_xs [lsort -integer $a_top_xs]
    tupra::draw::pin a [expr {[lsearch $ports a] + 1}] m2 [expr {[lindex $a_top_xs 0] - $via_half}] \
        [expr {$top_y - $half_track}] $width [expr {$top_y + $half_track}]

    # b: a loop round the west end of the rows, with its pin at the west edge
    set b_low_xs [lsort -integer $b_low_xs]
    set b_top_xs [lsort -integer $b_top_xs]
    tupra::draw::rect m2 [expr {$loop_x - $half_track}] [expr {$b_low - $half_track}] \
        [expr {[lindex $b_low_xs end] + $via_half}] [expr {$b_low + $half_track}]
    tupra::draw::rect m2 [expr {$loop_x - $half_track}] [expr {$top_y - $half_track}] \
        [expr {[lindex $b_top_xs end] + $via_half}] [expr {$top_y + $half_track}]
    tupra::draw::rect m2 [expr {$loop_x - $half_track}] [expr {$edge_y - $half_track}] \
        [expr {$loop_x + $half_track}] [expr {$top_y + $half_track}]
    tupra::draw::pin b [expr {[lsearch $ports b] + 1}] m2 0 [expr {$edge_y - $half_track}] \
        [expr {$loop_x + $half_track}] [expr {$edge_y + $half_track}]

    # y: the track under the NMOS row that joins every y column, out to the east edge
    tupra::draw::pin y [expr {[lsearch $ports y] + 1}] m2 [expr {[lindex $y_xs 0] - $via_half}] \
        [expr {$edge_y - $half_track}] $width [expr {$edge_y + $half_track}]

    # Rails with their taps, as in the delay cell
    tupra::draw::p_tap 0 $width $rail
    set n_tap_top [tupra::draw::n_tap 0 $width $pitch $rail]
    tupra::draw::rect nwell 0 $well_bottom $width $pitch
    tupra::draw::pin vdd [expr {[lsearch $ports vdd] + 1}] m1 0 $rail_bottom $width [expr {$n_tap_top + 20}]
    tupra::draw::pin vss [expr {[lsearch $ports vss] + 1}] m1 0 0 $width $rail

    list 0 0 $width $pitch
}

