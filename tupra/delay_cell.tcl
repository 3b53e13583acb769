# Starved delay cell

namespace eval tupra::delay_cell {
    variable groups {
        inverter_n sg13_lv_nmos
        inverter_p sg13_lv_pmos
        starving_n sg13_lv_nmos
        starving_p sg13_lv_pmos
    }
}

# Check the dict and return it with lengths in nm
proc tupra::delay_cell::check {value} {
    variable groups
    tupra::dict::keys $value "" {name primitive ring rows dummies stages} {bias}
    set bias pins
    if {[dict exists $value bias]} {
        set bias [dict get $value bias]
        if {$bias ni {pins rails}} {
            tupra::dict::fail bias "$bias is not pins or rails"
        }
    }
    set result [dict create \
        name [dict get $value name] \
        primitive delay_cell \
        ring [tupra::dict::ring [dict get $value ring]] \
        rows [tupra::dict::count [dict get $value rows] rows 1 8] \
        dummies [tupra::dict::count [dict get $value dummies] dummies 0 4] \
        bias $bias]
    set ring [dict get $result ring]
    if {$ring ne "none" && ([dict get $ring type] ne "ptap" || "s" ni [dict get $ring sides])} {
        tupra::dict::fail ring "a delay cell takes a ptap ring contacted on its south side, next to the vss rail"
    }
    if {[dict get $result rows] != 1} {
        tupra::dict::fail rows "the delay cell draws its stages in one row only"
    }
    set stages [dict get $value stages]
    if {[llength $stages] < 1 || [llength $stages] > 8} {
        tupra::dict::fail stages "a delay cell holds 1 to 8 stages, not [llength $stages]"
    }
    set checked {}
    set index 0
    foreach stage $stages {
        set context stages.$index
        tupra::dict::keys $stage $context {inverter_n inverter_p} {starving_n starving_p}
        set starved [llength [lsearch -all -glob [dict keys $stage] starving_*]]
        if {$starved == 1} {
            tupra::dict::fail $context "give both starving_n and starving_p, or neither for a plain inverter"
        }
        if {$starved == 0 && $bias ne "rails"} {
            tupra::dict::fail $context "a plain inverter stage needs bias rails, since no device takes vbn or vbp"
        }

        # A plain stage is drawn as a starved one with no starving fingers
        set devices {}
        foreach {group model} $groups {
            if {[dict exists $stage $group]} {
                dict set devices $group [tupra::dict::device [dict get $stage $group] $context.$group $model]
            } else {
                set twin [dict get $devices inverter_[string index $group end]]
                dict set devices $group [dict replace $twin fingers 0]
            }
        }

        # Keep each polarity in one diffusion strip and align the gates of both
        foreach type {n p} {
            set inverter [dict get $devices inverter_$type]
            set starving [dict get $devices starving_$type]
            if {[dict get $starving w] != [dict get $inverter w]} {
                tupra::dict::fail $context.starving_$type.w \
                    "must equal $context.inverter_$type.w, because both share one diffusion row"
            }
        }
        foreach group {inverter starving} {
            foreach key {l fingers} {
                if {$group eq "starving" && $key eq "fingers"} continue
                set n [dict get $devices ${group}_n $key]
                set p [dict get $devices ${group}_p $key]
                if {$n != $p} {
                    tupra::dict::fail $context.${group}_p.$key \
                        "must equal $context.${group}_n.$key, because the NMOS and PMOS gates are aligned"
                }
            }
        }
        lappend checked $devices
        incr index
    }
    dict set result stages $checked
    return $result
}

# Ports of the cell; tied bias gates take vbn and vbp away
proc tupra::delay_cell::ports {cell} {
    if {[dict get $cell bias] eq "rails"} {
        return {in out vdd vss}
    }
    return {in out vbn vbp vdd vss}
}

# Net on the starving gates of one polarity
proc tupra::delay_cell::bias_net {cell type} {
    if {[dict get $cell bias] eq "rails"} {
        return [expr {$type eq "n" ? "vdd" : "vss"}]
    }
    return [expr {$type eq "n" ? "vbn" : "vbp"}]
}

# Net names of stage k (from 1) of count stages
proc tupra::delay_cell::stage_nets {k count} {
    dict create \
        in [expr {$k == 1 ? "in" : "stage[expr {$k - 1}]"}] \
        out [expr {$k == $count ? "out" : "stage$k"}] \
        source_n nsource$k \
        source_p psource$k
}

# Plan one row of a stage: gates {length net dummy} and region nets
proc tupra::delay_cell::row_plan {cell k type} {
    set stages [dict get $cell stages]
    set stage [lindex $stages [expr {$k - 1}]]
    set nets [stage_nets $k [llength $stages]]
    set starving [dict get $stage starving_$type]
    set inverter [dict get $stage inverter_$type]
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set bias [bias_net $cell $type]
    set source [dict get $nets source_$type]
    set out [dict get $nets out]
    set count [dict get $starving fingers]
    if {$count == 0} {
        set source $rail
    }

    # Starving fingers end on the shared source region of the inverter
    set gates {}
    set regions {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend regions [expr {($count - $i) % 2 == 0 ? $source : $rail}]
        if {$i < $count} {
            lappend gates [list [dict get $starving l] $bias]
        }
    }
    set count [dict get $inverter fingers]
    for {set i 1} {$i <= $count} {incr i} {
        lappend gates [list [dict get $inverter l] [dict get $nets in]]
        lappend regions [expr {$i % 2 == 0 ? $source : $out}]
    }
    tupra::mos::with_dummies $gates $regions [dict get $cell dummies] $rail
}

# Devices of the cell as {name model drain gate source body w l fingers}
proc tupra::delay_cell::devices {cell} {
    set result {}
    set count [llength [dict get $cell stages]]
    for {set k 1} {$k <= $count} {incr k} {
        set stage [lindex [dict get $cell stages] [expr {$k - 1}]]
        set nets [stage_nets $k $count]
        foreach type {n p} {
            set rail [expr {$type eq "n" ? "vss" : "vdd"}]
            set bias [bias_net $cell $type]
            set source [dict get $nets source_$type]
            if {[dict get $stage starving_$type fingers] == 0} {
                set source $rail
            }
            foreach {group drain gate from} [list \
                    starving $source $bias $rail \
                    inverter [dict get $nets out] [dict get $nets in] $source] {
                set device [dict get $stage ${group}_$type]
                set fingers [dict get $device fingers]
                if {$fingers == 0} continue
                lappend result [list ${group}_$type$k [dict get $device device] \
                    $drain $gate $from $rail \
                    [expr {[dict get $device w] * $fingers}] [dict get $device l] $fingers]
            }
            lassign [row_plan $cell $k $type] gates regions
            set index 0
            foreach dummy [tupra::mos::live_dummies $gates $regions] {
                lassign $dummy drain gate from
                set device [dict get $stage inverter_$type]
                lappend result [list dummy_$type$k[incr index] [dict get $device device] \
                    $drain $gate $from $rail [dict get $device w] [dict get $device l] 1]
            }
        }
    }
    return $result
}

# Draw the cell and return its boundary {x0 y0 x1 y1}
proc tupra::delay_cell::draw {cell} {
    set stages [dict get $cell stages]
    set count [llength $stages]
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set track [tupra::rule Mn.a]
    set track_pitch [expr {$track + [tupra::rule Mn.b]}]
    set m1_space [tupra::rule M1.b]
    set pad 300
    set rail 340
    set stub 300
    set column_to_row 215
    set edge_column 380

    # Widest rows set the vertical plan
    set wn 0
    set wp 0
    foreach stage $stages {
        set wn [expr {max($wn, [dict get $stage inverter_n w])}]
        set wp [expr {max($wp, [dict get $stage inverter_p w])}]
    }
    set tap_top [expr {[tupra::rule pSD.c1] + $rail - 40}]
    set jog_clear [expr {[tupra::rule Cnt.e] + [tupra::rule Cnt.a] + [tupra::rule Cnt.d] + [tupra::rule Gat.d]}]

    # Channel under the NMOS rows: out track nearest the rail
    set out_n [expr {$rail + $m1_space + $via_half}]
    set source_n [expr {$out_n + $track_pitch}]
    set n_top [expr {max($tap_top + $jog_clear + $wn, $source_n + $via_half)}]

    # Middle channel: bias bars and the signal level
    set vbn_y [expr {$n_top + [tupra::rule Gat.c] + $pad / 2}]
    set signal_y [expr {$vbn_y + $pad + [tupra::rule Gat.b]}]
    set vbp_y [expr {$signal_y + $pad + [tupra::rule Gat.b]}]
    set p_bottom [expr {$vbp_y + $pad / 2 + [tupra::rule Gat.c]}]

    # Channel over the PMOS rows: out track nearest the rail
    set p_top [expr {$p_bottom + $wp}]
    set source_p [expr {$p_bottom + $via_half}]
    set out_p [expr {$source_p + $track_pitch}]
    set rail_bottom [expr {max($out_p + $via_half + $m1_space, $p_top + $jog_clear + 20)}]
    set height [expr {$rail_bottom + $rail - 20 + [tupra::rule NW.e]}]

    # Stages from left to right
    set column [expr {$edge_column}]
    set columns [list $column]
    set rows {}
    for {set k 1} {$k <= $count} {incr k} {
        set stage [lindex $stages [expr {$k - 1}]]
        set row_info {}

        # Start the row with fewer starving fingers later, so the inverter gates align
        set most [expr {max([dict get $stage starving_n fingers], [dict get $stage starving_p fingers])}]
        set pitch [expr {[dict get $stage starving_n l] + [tupra::mos::inner_region]}]
        foreach type {n p} {
            set x [expr {$column + $column_to_row + ($most - [dict get $stage starving_$type fingers]) * $pitch}]
            lassign [row_plan $cell $k $type] gates regions
            set w [dict get $stage inverter_$type w]
            if {$type eq "n"} {
                set info [tupra::mos::row n $x [expr {$n_top - $w}] $w $gates $regions below]
            } else {
                set info [tupra::mos::row p $x $p_bottom $w $gates $regions above]
            }
            dict set row_info $type $info
        }
        set right [dict get $row_info n x1]
        set column [expr {$right + $column_to_row}]
        lappend columns $column
        lappend rows $row_info
    }
    set width [expr {$column + $edge_column}]

    # Rails with their taps, kept in from the edges so that abutted cells
    # keep pSD spacing and the n-well enclosure of its tie
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    tupra::draw::rect m1 0 0 $width $rail
    tupra::draw::p_tap 0 $width $rail
    set n_tap_top [tupra::draw::n_tap 0 $width $height $rail]
    tupra::draw::rect m1 0 $rail_bottom $width [expr {$n_tap_top + 20}]
    tupra::draw::rect nwell 0 $signal_y $width $height

    # Bias tracks across the whole cell
    set tied [expr {[dict get $cell bias] eq "rails"}]
    if {!$tied} {
        tupra::draw::rect m2 0 [expr {$vbn_y - $track / 2}] $width [expr {$vbn_y + $track / 2}]
        tupra::draw::rect m2 0 [expr {$vbp_y - $track / 2}] $width [expr {$vbp_y + $track / 2}]
    }
    set vdd_y [expr {$rail_bottom + $rail / 2}]
    set vss_y [expr {$rail / 2}]

    for {set k 1} {$k <= $count} {incr k} {
        set row_info [lindex $rows [expr {$k - 1}]]
        set left_column [lindex $columns [expr {$k - 1}]]
        set right_column [lindex $columns $k]
        set nets [stage_nets $k $count]
        set out [dict get $nets out]

        # Straps to the rails and tracks
        foreach type {n p} {
            set info [dict get $row_info $type]
            set source [dict get $nets source_$type]
            set rail_net [expr {$type eq "n" ? "vss" : "vdd"}]
            set y0 [dict get $info y0]
            set y1 [dict get $info y1]
            if {$type eq "n"} {
                set rail_edge $rail
                set source_y $source_n
                set out_y $out_n
            } else {
                set rail_edge $rail_bottom
                set source_y $source_p
                set out_y $out_p
            }
            set shared [llength [lsearch -all -index 0 [dict get $info regions] $source]]
            set source_x {}
            set out_x {}
            foreach region [dict get $info regions] {
                lassign $region net x
                if {$net eq $rail_net} {
                    set target $rail_edge
                } elseif {$net eq $source} {
                    if {$shared < 2} continue
                    set target $source_y
                    lappend source_x $x
                    tupra::draw::via1 $x $target
                } elseif {$net eq $out} {
                    set target $out_y
                    lappend out_x $x
                    tupra::draw::via1 $x $target
                } else {
                    error "tupra: region net $net has no route"
                }
                # Run the strap across the whole row, which also keeps Metal1 area
                tupra::draw::rect m1 [expr {$x - $half_cut}] [expr {min($y0 + 20, $target)}] \
                    [expr {$x + $half_cut}] [expr {max($y1 - 20, $target)}]
            }
            if {[llength $source_x] > 1} {
                tupra::draw::rect m2 [expr {[lindex $source_x 0] - $via_half}] [expr {$source_y - $track / 2}] \
                    [expr {[lindex $source_x end] + $via_half}] [expr {$source_y + $track / 2}]
            }
            tupra::draw::rect m2 [expr {[lindex $out_x 0] - $via_half}] [expr {$out_y - $track / 2}] \
                [expr {$right_column + $via_half}] [expr {$out_y + $track / 2}]
            tupra::draw::via1 $right_column $out_y
        }

        # Output column from the NMOS out track to the PMOS out track
        tupra::draw::rect m1 [expr {$right_column - $half_cut}] $out_n [expr {$right_column + $half_cut}] $out_p

        # Bias bars over the starving gates, contacted at their middle
        set stage [lindex [dict get $cell stages] [expr {$k - 1}]]
        set dummies [dict get $cell dummies]
        foreach type {n p} bias_y [list $vbn_y $vbp_y] {
            set starving [dict get $stage starving_$type fingers]
            if {$starving == 0} continue
            set gates [lrange [dict get $row_info $type gates] $dummies [expr {$dummies + $starving - 1}]]
            set x0 [lindex $gates 0 1]
            set x1 [lindex $gates end 2]
            foreach gate $gates {
                lassign $gate net gx0 gx1
                if {$type eq "n"} {
                    tupra::draw::rect poly $gx0 [dict get $row_info n y1] $gx1 [expr {$bias_y + $pad / 2}]
                } else {
                    tupra::draw::rect poly $gx0 [expr {$bias_y - $pad / 2}] $gx1 [dict get $row_info p y0]
                }
            }
            tupra::draw::rect poly $x0 [expr {$bias_y - $pad / 2}] $x1 [expr {$bias_y + $pad / 2}]
            set middle [expr {(($x0 + $x1) / 10) * 5}]
            tupra::draw::poly_via $middle $bias_y
            if {$tied} {
                if {$type eq "n"} {
                    tie_bias $middle -700 $bias_y $vdd_y $width
                } else {
                    tie_bias $middle 700 $bias_y $vss_y $width
                }
            }
        }

        # Inverter gates run straight through, joined by the signal bar
        set starving [dict get $stage starving_n fingers]
        set gates [lrange [dict get $row_info n gates] [expr {$dummies + $starving}] end-$dummies]
        foreach gate $gates {
            lassign $gate net gx0 gx1
            tupra::draw::rect poly $gx0 [dict get $row_info n y1] $gx1 [dict get $row_info p y0]
        }
        tupra::draw::rect poly [expr {$left_column - $pad / 2}] [expr {$signal_y - $pad / 2}] \
            [lindex $gates end 2] [expr {$signal_y + $pad / 2}]
        if {$k == 1} {
            tupra::draw::poly_via $left_column $signal_y
        } else {
            tupra::draw::poly_contact $left_column $signal_y
            tupra::draw::centred m1 $left_column $signal_y $pad $pad
        }
    }

    # Signal stubs at both edges
    set first [lindex $columns 0]
    set last [lindex $columns end]
    tupra::draw::via1 $last $signal_y
    set ports [ports $cell]
    tupra::draw::pin in [port_index $ports in] m2 0 [expr {$signal_y - $stub / 2}] [expr {$first + $via_half}] [expr {$signal_y + $stub / 2}]
    tupra::draw::pin out [port_index $ports out] m2 [expr {$last - $via_half}] [expr {$signal_y - $stub / 2}] $width [expr {$signal_y + $stub / 2}]
    if {!$tied} {
        tupra::draw::pin vbn [port_index $ports vbn] m2 0 [expr {$vbn_y - $track / 2}] $width [expr {$vbn_y + $track / 2}]
        tupra::draw::pin vbp [port_index $ports vbp] m2 0 [expr {$vbp_y - $track / 2}] $width [expr {$vbp_y + $track / 2}]
    }
    tupra::draw::pin vdd [port_index $ports vdd] m1 0 $rail_bottom $width [expr {$n_tap_top + 20}]
    tupra::draw::pin vss [port_index $ports vss] m1 0 0 $width $rail

    list 0 0 $width $height
}

proc tupra::delay_cell::port_index {ports name} {
    expr {[lsearch -exact $ports $name] + 1}
}

# Tie a bias bar's via to a rail: Metal2 along the bar to a Via2 set off
# by shift, Metal3 to the rail, and Via2 on Via1 there.
#
# Metal3 carries the tie because every Metal2 and Metal1 level between the
# bar and the rail is taken by tracks and straps. The n and p ties are set
# off to opposite sides, so their Metal3 lines do not meet.
proc tupra::delay_cell::tie_bias {middle shift bar_y rail_y width} {
    set track [tupra::rule Mn.a]
    set half [expr {$track / 2}]
    set cap [expr {[tupra::rule V2.a] / 2 + [tupra::rule V2.c1]}]
    set x [expr {$middle + $shift}]

    # Pad long enough for the Metal2 area rule
    set pad_half [expr {([tupra::rule Mn.d] / $track / 2 + 9) / 10 * 10}]
    if {$x - $pad_half < 0 || $x + $pad_half > $width} {
        error "tupra: the bias tie at $x nm does not fit inside the cell"
    }

    # Metal2 along the bar
    tupra::draw::rect m2 [expr {min($x, $middle) - $cap}] [expr {$bar_y - $half}] \
        [expr {max($x, $middle) + $cap}] [expr {$bar_y + $half}]
    tupra::draw::via2 $x $bar_y

    # Metal3 down or up to the rail
    tupra::draw::rect m3 [expr {$x - $half}] [expr {min($bar_y, $rail_y) - $cap}] \
        [expr {$x + $half}] [expr {max($bar_y, $rail_y) + $cap}]

    # Via stack on the rail
    tupra::draw::via1 $x $rail_y
    tupra::draw::via2 $x $rail_y
    tupra::draw::rect m2 [expr {$x - $pad_half}] [expr {$rail_y - $half}] \
        [expr {$x + $pad_half}] [expr {$rail_y + $half}]
}

