# Switched current mirror

namespace eval tupra::mirror {
    variable models {sg13_lv_nmos n sg13_lv_pmos p}

    # Height of the delay cell, so that both abut in one row
    variable pitch 5660
}

# Rail under the rows and rail across the cell, for a row type
proc tupra::mirror::rails {type} {
    if {$type eq "n"} {return {vss vdd}}
    return {vdd vss}
}

proc tupra::mirror::ports {cell} {
    set ports ref
    foreach leg [dict get $cell legs] {
        if {[dict get $leg drain] eq "out" && "out" ni $ports} {
            lappend ports out
        }
    }
    foreach leg [dict get $cell legs] {
        foreach gate [dict get $leg switch] {
            if {$gate ni $ports && $gate ni {vdd vss}} {
                lappend ports $gate
            }
        }
    }
    lappend ports vdd vss
}

# Check the dict and return it with lengths in nm
proc tupra::mirror::check {value} {
    variable models
    tupra::dict::keys $value "" {name primitive device w l switch rows dummies ring legs} {resistor}
    set device [dict get $value device]
    if {![dict exists $models $device]} {
        tupra::dict::fail device "$device is not sg13_lv_nmos or sg13_lv_pmos"
    }
    set type [dict get $models $device]
    lassign [rails $type] rail far
    set contacted [expr {[tupra::rule Cnt.a] + 2 * [tupra::rule Cnt.c]}]

    # Gates of 0.5 um or more are contacted on the gate itself; shorter ones
    # on a raised poly bar over a source region beside the run
    set result [dict create \
        name [dict get $value name] \
        primitive mirror \
        device $device \
        type $type \
        w [tupra::dict::length [dict get $value w] w $contacted] \
        l [tupra::dict::length [dict get $value l] l [tupra::rule Gat.a]] \
        ring [tupra::dict::ring [dict get $value ring]] \
        rows [tupra::dict::count [dict get $value rows] rows 1 4] \
        dummies [tupra::dict::count [dict get $value dummies] dummies 0 4]]
    set ring [dict get $result ring]
    if {$ring ne "none" && ([dict get $ring type] ne "ptap" || "s" ni [dict get $ring sides])} {
        tupra::dict::fail ring "a mirror takes a ptap ring contacted on its south side, next to the vss rail"
    }

    # Switch finger
    set switch [dict get $value switch]
    tupra::dict::keys $switch switch {w l} {device}
    if {[dict exists $switch device] && [dict get $switch device] ne $device} {
        tupra::dict::fail switch.device \
            "[dict get $switch device] stands where $device is needed, because every device of a mirror has the cell's polarity"
    }
    dict set result switch [dict create \
        w [tupra::dict::length [dict get $switch w] switch.w $contacted] \
        l [tupra::dict::length [dict get $switch l] switch.l [tupra::rule Gat.a]]]

    # Legs
    set legs [dict get $value legs]
    if {[catch {dict size $legs} size] || $size == 0} {
        tupra::dict::fail legs "give one or more legs as name and leg dict"
    }
    if {2 * $size != [llength $legs]} {
        tupra::dict::fail legs "a leg name is given twice"
    }
    set sources [lmap name [dict keys $legs] {string cat $name _source}]
    set checked {}
    foreach {name leg} $legs {
        set context legs.$name
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            tupra::dict::fail $context "$name is not a lower-case identifier"
        }
        tupra::dict::keys $leg $context {fingers drain switch} {switch_fingers}
        set fingers [tupra::dict::count [dict get $leg fingers] $context.fingers 1 64]
        set drain [dict get $leg drain]
        if {$drain ni {ref out}} {
            tupra::dict::fail $context.drain "$drain is not ref or out"
        }
        set gates [dict get $leg switch]
        if {[catch {llength $gates}]} {
            tupra::dict::fail $context.switch "the value is not a list of gate nets"
        }
        foreach gate $gates {
            if {![regexp {^[a-z][a-z0-9_]*$} $gate]} {
                tupra::dict::fail $context.switch "$gate is not a lower-case net name"
            }
            if {$gate in {ref out} || $gate in $sources} {
                tupra::dict::fail $context.switch "$gate is a net of the mirror, not a switch gate"
            }
            if {$gate eq $rail} {
                tupra::dict::fail $context.switch "$gate would hold the switch off for good"
            }
        }
        if {[llength [lsort -unique $gates]] != [llength $gates]} {
            tupra::dict::fail $context.switch "a gate net is given twice"
        }
        set switch_fingers 1
        if {[dict exists $leg switch_fingers]} {
            set switch_fingers [tupra::dict::count [dict get $leg switch_fingers] $context.switch_fingers 1 16]
        }
        lappend checked [dict create name $name fingers $fingers drain $drain \
            switch $gates switch_fingers $switch_fingers]
    }
    if {"ref" ni [lmap leg $checked {dict get $leg drain}]} {
        tupra::dict::fail legs "no leg drains to ref, so the mirror has no diode"
    }
    dict set result legs $checked

    # Reference resistor from the far rail to ref
    dict set result resistor none
    if {[dict exists $value resistor]} {
        set resistor [dict get $value resistor]
        tupra::dict::keys $resistor resistor {w l bodies}
        dict set result resistor [dict create \
            w [tupra::dict::length [dict get $resistor w] resistor.w [tupra::rule Rppd.a]] \
            l [tupra::dict::length [dict get $resistor l] resistor.l [tupra::rule Rppd.e]] \
            bodies [tupra::dict::count [dict get $resistor bodies] resistor.bodies 1 64]]
    }

    fold $result
    return $result
}

# Put sized groups {length legs} into rows of the given lengths, none over
# limit and none left empty; an empty result when they do not fit
proc tupra::mirror::pack {sized lengths rows limit} {
    if {[llength $sized] == 0} {
        return [expr {0 in $lengths ? {} : $rows}]
    }
    lassign [lindex $sized 0] length group
    set tried_empty 0
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set used [lindex $lengths $index]
        if {$used + $length > $limit || ($used == 0 && $tried_empty)} continue
        if {$used == 0} {
            set tried_empty 1
        }
        set result [pack [lrange $sized 1 end] \
            [lreplace $lengths $index $index [expr {$used + $length}]] \
            [lreplace $rows $index $index [concat [lindex $rows $index] $group]] $limit]
        if {$result ne ""} {
            return $result
        }
    }
    return {}
}

# Drawn length of a leg: its mirror fingers or its switch strip
proc tupra::mirror::span {cell leg} {
    set inner [tupra::mos::inner_region]
    set mirror [expr {[dict get $leg fingers] * ([dict get $cell l] + $inner)}]
    set switch [expr {[llength [dict get $leg switch]] * [dict get $leg switch_fingers] \
        * ([dict get $cell switch l] + $inner)}]
    expr {max($mirror, $switch)}
}

# Share the legs out among the rows, each row held to the longer of an even
# share and the longest leg, longest leg first into the first row it fits. Legs
# that share a switch gate net stay in one row, so that the net keeps one
# riser and one pin.
proc tupra::mirror::fold {cell} {
    set count [dict get $cell rows]
    set legs [dict get $cell legs]
    if {$count == 1} {
        return [list $legs]
    }
    set far [lindex [rails [dict get $cell type]] 1]

    # Group legs joined by a switch gate net
    set groups {}
    foreach leg $legs {
        set joined [list $leg]
        set kept {}
        foreach group $groups {
            set shared 0
            foreach other $group {
                foreach gate [dict get $leg switch] {
                    if {$gate ne $far && $gate in [dict get $other switch]} {
                        set shared 1
                    }
                }
            }
            if {$shared} {
                set joined [concat $group $joined]
            } else {
                lappend kept $group
            }
        }
        set groups [concat $kept [list $joined]]
    }

    # Spans and the row limit
    set sized {}
    set total 0
    foreach group $groups {
        set length 0
        foreach leg $group {
            incr length [span $cell $leg]
        }
        incr total $length
        lappend sized [list $length $group]
    }
    set sized [lsort -integer -decreasing -index 0 $sized]
    set limit [expr {max(($total + $count - 1) / $count, [lindex $sized 0 0])}]

    if {[llength $groups] < $count} {
        tupra::dict::fail rows "$count rows would leave a row empty, because the [llength $groups] leg groups each stay whole in one row"
    }

    # First fit, longest first, trying the other rows where a leg stops the fit
    set rows [pack $sized [lrepeat $count 0] [lrepeat $count {}] $limit]
    if {$rows eq ""} {
        set lengths [lrepeat $count 0]
        foreach entry $sized {
            lassign $entry length group
            set shortest [lsearch -exact $lengths [tcl::mathfunc::min {*}$lengths]]
            if {[lindex $lengths $shortest] + $length > $limit} break
            lset lengths $shortest [expr {[lindex $lengths $shortest] + $length}]
        }
        set name [dict get [lindex $group 0] name]
        set with [expr {[llength $group] > 1 ? " with the legs that share its switch gates" : ""}]
        tupra::dict::fail legs.$name "the leg$with is [format %.2f [expr {$length / 1000.0}]] um long and fits no row, because $count rows are each held to [format %.2f [expr {$limit / 1000.0}]] um; give the cell another row count"
    }

    # Legs of a row in the order of the dict
    lmap row $rows {
        set names [lmap leg $row {dict get $leg name}]
        lmap leg $legs {expr {[dict get $leg name] in $names ? $leg : [continue]}}
    }
}

proc tupra::mirror::source {cell leg} {
    if {[llength [dict get $leg switch]] == 0} {
        return [lindex [rails [dict get $cell type]] 0]
    }
    return [dict get $leg name]_source
}

# Legs from left to right: diode legs, then output legs, with odd finger
# counts at the row ends where their lone source region meets a dummy
proc tupra::mirror::grouped {legs} {
    set groups {ref_odd {} ref_even {} out_even {} out_odd {}}
    foreach leg $legs {
        set parity [expr {[dict get $leg fingers] % 2 ? "odd" : "even"}]
        dict lappend groups [dict get $leg drain]_$parity $leg
    }
    concat {*}[dict values $groups]
}

# Legs in row order: grouped, or reversed when switch rows longer than
# their legs would make the source tracks of two legs overlap
proc tupra::mirror::order {cell row} {
    set legs [grouped $row]
    foreach candidate [list $legs [lreverse $legs]] {
        set placed [place_mirror $cell 0 $candidate]
        set strips [strip_places $cell $placed [dict get $placed roles] 0]
        if {[overlapping [source_spans $cell $placed $strips]] eq ""} {
            return $candidate
        }
    }
    return $legs
}

# Plan a mirror row of ordered legs: gates {length net dummy}, region nets
# and the role of each gate (a leg name, dummy or separator)
proc tupra::mirror::mirror_plan {cell legs} {
    set rail [lindex [rails [dict get $cell type]] 0]
    set l [dict get $cell l]
    set gates {}
    set regions {}
    set roles {}
    set cursor ""
    foreach leg $legs {
        set drain [dict get $leg drain]
        set source [source $cell $leg]
        set fingers [dict get $leg fingers]
        if {$cursor eq $drain} {
            set first $drain
        } elseif {$cursor eq $source} {
            set first $source
        } else {
            # An off gate on the rail parts two legs that share no region
            if {$cursor ne ""} {
                lappend gates [list $l $rail 0]
                lappend roles separator
            }
            set first [expr {$fingers % 2 ? $source : $drain}]
            lappend regions $first
        }
        set second [expr {$first eq $drain ? $source : $drain}]
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend gates [list $l ref 0]
            lappend roles [dict get $leg name]
            lappend regions [expr {$i % 2 ? $second : $first}]
        }
        set cursor [lindex $regions end]
    }
    set dummies [dict get $cell dummies]
    lassign [tupra::mos::with_dummies $gates $regions $dummies $rail] gates regions
    set ends [lrepeat $dummies dummy]
    list $gates $regions [concat $ends $roles $ends]
}

# Place the mirror row from its left edge. A row of short gates is broken
# into islands where legs share no region, because a separator's rail drop
# would stand too close to the source tracks; a long row keeps its
# separators. The result holds regions, gates and x1 as from
# tupra::mos::place, the roles of those gates, and each island to draw as
# {x gates regions}.
proc tupra::mirror::place_mirror {cell left legs} {
    lassign [mirror_plan $cell $legs] gates regions roles
    if {[dict get $cell l] >= 500} {
        set placed [tupra::mos::place $left $gates $regions]
        return [dict merge $placed [dict create roles $roles islands [list [list $left $gates $regions]]]]
    }
    set pieces {}
    set piece_gates {}
    set piece_regions [list [lindex $regions 0]]
    set index 0
    foreach gate $gates role $roles {
        incr index
        if {$role eq "separator"} {
            lappend pieces [list $piece_gates $piece_regions]
            set piece_gates {}
            set piece_regions [list [lindex $regions $index]]
            continue
        }
        lappend piece_gates $gate
        lappend piece_regions [lindex $regions $index]
    }
    lappend pieces [list $piece_gates $piece_regions]
    set all_regions {}
    set all_gates {}
    set islands {}
    set x $left
    foreach piece $pieces {
        lassign $piece piece_gates piece_regions
        set placed [tupra::mos::place $x $piece_gates $piece_regions]
        lappend all_regions {*}[dict get $placed regions]
        lappend all_gates {*}[dict get $placed gates]
        lappend islands [list $x $piece_gates $piece_regions]
        set x1 [dict get $placed x1]
        set x [expr {$x1 + [tupra::rule Act.b]}]
    }
    dict create regions $all_regions gates $all_gates x1 $x1 \
        roles [lsearch -all -inline -not -exact $roles separator] islands $islands
}

# Plan one leg's switch strip: each gate net takes its fingers in a run,
# between regions that alternate from the rail to the leg's source
proc tupra::mirror::switch_plan {cell leg} {
    set rail [lindex [rails [dict get $cell type]] 0]
    set l [dict get $cell switch l]
    set source [source $cell $leg]
    set gates {}
    set regions [list $rail]
    foreach gate [dict get $leg switch] {
        for {set i 0} {$i < [dict get $leg switch_fingers]} {incr i} {
            lappend gates [list $l $gate 0]
            lappend regions [expr {[llength $regions] % 2 ? $source : $rail}]
        }
    }
    list $gates $regions
}

# Devices of the cell as {name model drain gate source body w l fingers}
proc tupra::mirror::devices {cell} {
    set model [dict get $cell device]
    set rail [lindex [rails [dict get $cell type]] 0]
    set w [dict get $cell w]
    set l [dict get $cell l]
    set switch_w [dict get $cell switch w]
    set switch_l [dict get $cell switch l]
    set result {}
    foreach leg [dict get $cell legs] {
        set name [dict get $leg name]
        set fingers [dict get $leg fingers]
        set source [source $cell $leg]
        lappend result [list $name $model [dict get $leg drain] ref $source $rail \
            [expr {$w * $fingers}] $l $fingers]
        set switch_fingers [dict get $leg switch_fingers]
        foreach gate [dict get $leg switch] {
            lappend result [list ${name}_$gate $model $source $gate $rail $rail \
                [expr {$switch_w * $switch_fingers}] $switch_l $switch_fingers]
        }
    }

    # Dummies and separators that join two nets, as drawn
    set plans [lmap row [fold $cell] {mirror_plan $cell [order $cell $row]}]
    set index 0
    foreach plan $plans {
        lassign $plan gates regions roles
        foreach dummy [tupra::mos::live_dummies $gates $regions] {
            lassign $dummy drain gate from
            lappend result [list dummy[incr index] $model $drain $gate $from $rail $w $l 1]
        }
    }
    set index 0
    foreach plan $plans {
        lassign $plan gates regions roles
        set position 0
        if {[dict get $cell l] < 500} {
            set roles {}
        }
        foreach role $roles {
            if {$role eq "separator"} {
                lappend result [list separator[incr index] $model [lindex $regions $position] $rail \
                    [lindex $regions [expr {$position + 1}]] $rail $w $l 1]
            }
            incr position
        }
    }
    return $result
}

# SPICE lines of the reference resistor: from vdd to ref in an NMOS cell,
# from ref to vss in a PMOS cell, its bulk on vss
proc tupra::mirror::resistors {cell} {
    set resistor [dict get $cell resistor]
    if {$resistor eq "none"} {return {}}
    if {[dict get $cell type] eq "n"} {
        set ends {vdd ref}
    } else {
        set ends {ref vss}
    }
    tupra::resistor::netlist r {*}$ends vss \
        [dict get $resistor w] [dict get $resistor l] [dict get $resistor bodies]
}

# Switch strips from left to right under their legs, each centred under its
# mirror fingers where it can be and pushed east of the one before
proc tupra::mirror::strip_places {cell placed roles left} {
    set spans {}
    foreach gate [dict get $placed gates] role $roles {
        lassign $gate net gx0 gx1
        if {$role in {dummy separator}} continue
        if {[dict exists $spans $role]} {
            set gx0 [lindex [dict get $spans $role] 0]
        }
        dict set spans $role [list $gx0 $gx1]
    }
    set legs {}
    foreach leg [dict get $cell legs] {
        dict set legs [dict get $leg name] $leg
    }
    set strips {}
    set cursor $left
    dict for {name span} $spans {
        set leg [dict get $legs $name]
        if {[llength [dict get $leg switch]] == 0} continue
        lassign [switch_plan $cell $leg] switch_gates switch_regions
        set length [tupra::mos::length [lmap gate $switch_gates {lindex $gate 0}]]
        lassign $span x0 x1
        set x [expr {max($cursor, (($x0 + $x1 - $length) / 10) * 5)}]
        set strip [tupra::mos::place $x $switch_gates $switch_regions]
        dict set strips $name [dict merge $strip \
            [dict create x $x plan_gates $switch_gates plan_regions $switch_regions]]
        set cursor [expr {[dict get $strip x1] + [tupra::rule Act.b]}]
    }
    return $strips
}

# Source track of each switched leg as {net x0 x1}: its mirror source
# regions and its switch sources
proc tupra::mirror::source_spans {cell placed strips} {
    set xs {}
    foreach region [dict get $placed regions] {
        lassign $region net x
        if {[string match *_source $net]} {
            dict lappend xs $net $x
        }
    }
    dict for {name strip} $strips {
        foreach region [dict get $strip regions] {
            lassign $region net x
            if {[string match *_source $net]} {
                dict lappend xs $net $x
            }
        }
    }
    set result {}
    dict for {net list} $xs {
        set list [lsort -integer $list]
        lappend result [list $net [lindex $list 0] [lindex $list end]]
    }
    return $result
}

# First pair of intervals {net x0 x1} closer than a Metal2 track pitch
proc tupra::mirror::overlapping {intervals} {
    set reach [expr {[tupra::rule V1.a] + 2 * [tupra::rule V1.c1] + [tupra::rule Mn.b]}]
    foreach a $intervals {
        foreach b $intervals {
            lassign $a net_a a0 a1
            lassign $b net_b b0 b1
            if {$net_a ne $net_b && $a0 <= $b0 && $b0 < $a1 + $reach} {
                return [list $net_a $net_b]
            }
        }
    }
    return {}
}

# Pack net intervals {net x0 x1} into levels, none closer than space on a level
proc tupra::mirror::levels {intervals space} {
    set ends {}
    set level {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net x0 x1
        set chosen [llength $ends]
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $space <= $x0} {
                set chosen $k
                break
            }
        }
        if {$chosen == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        dict set level $net $chosen
    }
    list $level [llength $ends]
}

# Via2 with its Metal2 and Metal3 pads
proc tupra::mirror::via2 {x y} {
    set region [expr {[tupra::rule V1.a] + 2 * 5}]
    tupra::draw::centred m2 $x $y $region $region
    tupra::draw::centred m3 $x $y $region $region
    tupra::draw::centred via2 $x $y $region $region
}

# Draw the cell and return its boundary {x0 y0 x1 y1}.
#
# The device plan is drawn for NMOS, with y rising from the vss rail. A PMOS
# cell is the same plan upside down, so that its rows sit under the vdd rail.
proc tupra::mirror::draw {cell} {
    variable pitch
    set type [dict get $cell type]
    lassign [rails $type] rail far
    set w [dict get $cell w]
    set switch_w [dict get $cell switch w]
    set ports [ports $cell]
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set via_half [expr {[tupra::rule V1.a] / 2 + [tupra::rule V1.c1]}]
    set track [tupra::rule Mn.a]
    set half_track [expr {$track / 2}]
    set m1_space [tupra::rule M1.b]
    set m1_wide_space [tupra::rule M1.e]
    set pad 300
    set rail_width 340
    set tap_height [expr {$rail_width - 40}]
    set edge 400

    # Reference resistor at the west end. The mirror row starts 1 um east of
    # its poly, which keeps a PMOS cell's n-well 0.4 um clear of the
    # resistor's pSD and the row's diffusion clear of its SalBlock.
    set resistor [dict get $cell resistor]
    set left $edge
    if {$resistor ne "none"} {
        lassign [tupra::resistor::footprint [dict get $resistor w] [dict get $resistor l] \
            [dict get $resistor bodies]] chain_width chain_length
        set left [expr {$edge + $chain_width + 1000}]
    }

    # Stacked rows start 2 um east of a band that holds the Metal3 columns
    # joining their rails, ref and out
    set rows [fold $cell]
    set band_x [expr {$left - $edge}]
    if {[llength $rows] > 1} {
        set left [expr {$band_x + 2000}]
    }
    set columns {}
    foreach net {near far ref out} {
        dict set columns $net [expr {$band_x + 150 + [dict size $columns] * 410}]
    }

    # Rails as in the delay cell: vss at the bottom edge, vdd kept in by the
    # n-well enclosure of its tap
    set vdd_inset [expr {[tupra::rule NW.e] - 20 + $rail_width}]
    if {$type eq "n"} {
        set near_top $rail_width
        set tap_far [expr {[tupra::rule pSD.c1] + $tap_height}]
        set far_gap $vdd_inset
    } else {
        set near_top $vdd_inset
        set tap_far [expr {[tupra::rule NW.e] + $tap_height}]
        set far_gap $rail_width
    }
    set near_centre [expr {$near_top - $rail_width / 2}]
    set pin_y0 40

    # Plan the rows from the bottom up. The switch gate pins of an upper row
    # leave in Metal3 through the rows above it, which keep their own Metal3
    # risers clear of them.
    set plans {}
    set m3_blocked {}
    set width 0
    set row_index 0
    foreach row_legs $rows {
        # Mirror row across the cell
        set mirror [place_mirror $cell $left [order $cell $row_legs]]
        set roles [dict get $mirror roles]

        # Switch strips under their legs
        set strips [strip_places $cell $mirror $roles $left]
        set right [dict get $mirror x1]
        dict for {name strip} $strips {
            set right [expr {max($right, [dict get $strip x1])}]
        }
        set row_width [expr {$right + $edge}]
        set source_spans [source_spans $cell $mirror $strips]
        set crossing [overlapping $source_spans]
        if {$crossing ne ""} {
            error "tupra: [dict get $cell name]: the source tracks of [join $crossing { and }] overlap; give the legs fewer switch fingers"
        }

        # Metal2 that crosses the gate levels: source drops, and the drops of
        # inner rail regions and separators to the rail
        set blocked {}
        dict for {name strip} $strips {
            foreach region [dict get $strip regions] {
                lassign $region net x
                if {$net ne $rail} {
                    lappend blocked $x
                }
            }
        }
        set ends [expr {max(1, [dict get $cell dummies])}]
        set last [expr {[llength [dict get $mirror regions]] - 1}]
        set index 0
        foreach region [dict get $mirror regions] {
            lassign $region net x
            if {$net eq $rail && $index >= $ends && $index <= $last - $ends} {
                lappend blocked $x
            }
            incr index
        }
        foreach gate [dict get $mirror gates] role $roles {
            if {$role eq "separator"} {
                lassign $gate net gx0 gx1
                lappend blocked [expr {(($gx0 + $gx1) / 10) * 5}]
            }
        }

        # Each switch gate net takes a Metal2 riser: over a rail region of a
        # strip where one is clear of the drops, else east of the strips
        set riser_pitch [expr {$track + [tupra::rule Mn.b]}]
        set candidates {}
        dict for {name strip} $strips {
            foreach region [dict get $strip regions] {
                lassign $region net x
                if {$net eq $rail} {
                    lappend candidates $x
                }
            }
        }
        set spans_by_net {}
        dict for {name strip} $strips {
            foreach gate [dict get $strip gates] {
                lassign $gate net gx0 gx1
                set centre [expr {(($gx0 + $gx1) / 10) * 5}]
                set x0 [expr {$centre - 160}]
                set x1 [expr {$centre + 160}]
                if {[dict exists $spans_by_net $net]} {
                    lassign [dict get $spans_by_net $net] old0 old1
                    set x0 [expr {min($x0, $old0)}]
                    set x1 [expr {max($x1, $old1)}]
                }
                dict set spans_by_net $net [list $x0 $x1]
            }
        }
        set risers {}
        set east [expr {$right + $riser_pitch}]
        dict for {net span} $spans_by_net {
            lassign $span x0 x1
            set best ""
            foreach x $candidates {
                set clear 1
                foreach other [concat $blocked [dict values $risers] $m3_blocked] {
                    if {abs($x - $other) < $riser_pitch} {
                        set clear 0
                    }
                }
                if {!$clear} continue
                set cost [expr {max(0, $x0 - $x, $x - $x1)}]
                if {$best eq "" || $cost < [lindex $best 1]} {
                    set best [list $x $cost]
                }
            }
            if {$best eq ""} {
                while {1 in [lmap other $m3_blocked {expr {abs($east - $other) < $riser_pitch}}]} {
                    incr east $riser_pitch
                }
                set x $east
                incr east $riser_pitch
            } else {
                set x [lindex $best 0]
            }
            dict set risers $net $x
            dict set spans_by_net $net [list [expr {min($x0, $x - 105)}] [expr {max($x1, $x + 105)}]]
        }
        set row_width [expr {max($row_width, $east - $riser_pitch + $track / 2 + $edge)}]
        set intervals {}
        dict for {net span} $spans_by_net {
            lappend intervals [list $net {*}$span]
        }
        lassign [levels $intervals $m1_space] level_of level_count

        # The end regions of the mirror row drop to the rail in Metal1, across
        # the gate levels
        set index 0
        foreach region [dict get $mirror regions] {
            lassign $region net x
            if {$net eq $rail && ($index < $ends || $index > $last - $ends)} {
                foreach interval $intervals {
                    lassign $interval gate x0 x1
                    if {$x0 < $x + $half_cut + $m1_space && $x1 > $x - $half_cut - $m1_space} {
                        error "tupra: [dict get $cell name]: the $gate gate track runs under the rail strap of the mirror row's end at $x nm; give the cell dummies or fewer switch fingers"
                    }
                }
            }
            incr index
        }

        # Vertical plan, upward from the rail under the rows
        set cap [tupra::rule Gat.c]
        set switch_y0 [expr {max($tap_far + [tupra::rule pSD.c1] + [tupra::rule pSD.j], \
            $near_top + $m1_wide_space - 20)}]
        set switch_y1 [expr {$switch_y0 + $switch_w}]
        # Source drops leave the switch row under a full Metal1 pad, low enough
        # in a narrow row to keep clear of the gate tracks
        set drop_y [expr {min($switch_y0 + (($switch_w / 2) / 5) * 5, $switch_y1 - 20 - $pad / 2)}]
        set level_y0 [expr {$switch_y1 - 20 + $m1_space + $pad / 2}]
        set level_pitch [expr {$pad + $m1_space}]
        if {$level_count > 0} {
            set level_top [expr {$level_y0 + ($level_count - 1) * $level_pitch + $pad / 2}]
        } else {
            set level_top [expr {$switch_y1 - 20}]
        }
        set source_y [expr {$level_top + $m1_space + $pad / 2}]
        set y0 [expr {$source_y + [tupra::rule Cnt.a] / 2 + [tupra::rule Cnt.e]}]
        set y1 [expr {$y0 + $w}]
        set short [expr {[dict get $cell l] < 500}]
        set l_pitch [expr {[dict get $cell l] / 2 + [tupra::mos::inner_region] / 2}]
        set bar_y [expr {$y1 + $cap + ($short ? [tupra::rule Gat.b] : 0) + $pad / 2}]
        set out_y [expr {$bar_y + $track + [tupra::rule Mn.b]}]
        set top [expr {("out" in $ports ? $out_y : $bar_y) + $pad / 2}]
        set height [expr {max($pitch, $top + $m1_wide_space + $far_gap)}]

        set width [expr {max($width, $row_width)}]
        if {$row_index > 0} {
            dict for {net x} $risers {
                if {$net ne $far} {
                    lappend m3_blocked $x
                }
            }
        }
        set plan {}
        foreach name {mirror roles strips ends last risers spans_by_net level_of level_count cap
                switch_y0 switch_y1 drop_y level_y0 level_pitch source_y y0 y1 short l_pitch bar_y out_y} {
            dict set plan $name [set $name]
        }
        dict set plan planned_height $height
        lappend plans $plan
        incr row_index
    }

    # Rows of one height, each vdd tap's n-well clear of the vss tap above
    set height [tcl::mathfunc::max {*}[lmap plan $plans {dict get $plan planned_height}]]
    set heights [lrepeat [llength $plans] $height]
    set spacing [expr {[tupra::rule NW.f] - [tupra::rule pSD.c1]}]
    set height [expr {[llength $plans] * ($height + $spacing) - $spacing}]

    # Resistor bodies run from the rail under the rows toward the far rail.
    # In an NMOS cell they stop 0.4 um short of the vdd tap's n-well, so that
    # the substrate stays their bulk.
    if {$resistor ne "none"} {
        set margin [tupra::resistor::margin]
        set clear [expr {[tupra::rule Sal.c] + [tupra::rule Sal.d]}]
        set chain_y0 [expr {max($near_top + $m1_wide_space, [tupra::rule pSD.c1] + $tap_height + $clear)}]
        if {$type eq "n"} {
            set far_reserve [expr {2 * [tupra::rule NW.e] + $tap_height + 2 * $margin}]
        } else {
            set far_reserve [expr {[tupra::rule pSD.c1] + $tap_height + $clear}]
        }
        set extra [expr {$chain_y0 + $chain_length + $far_reserve - $height}]
        if {$extra > 0} {
            lset heights end [expr {[lindex $heights end] + $extra}]
            incr height $extra
        }
    }
    set total $height
    set lifts {}
    set lift 0
    foreach height $heights {
        lappend lifts $lift
        incr lift [expr {$height + $spacing}]
    }
    if {$type eq "p"} {
        set tupra::draw::flip $total
    }
    set out_rows 0
    foreach row_legs $rows {
        if {"out" in [lmap leg $row_legs {dict get $leg drain}]} {
            incr out_rows
        }
    }
    set column_ys {}
    set pinned {}

    # Rows, each drawn from its plan at its lift
    set row_index 0
    foreach plan $plans height $heights lift $lifts {
        dict with plan {}
        set tupra::draw::lift $lift
        set far_centre [expr {$height - $far_gap + $rail_width / 2}]

        # Mirror row, dummies tied toward the rail under the rows
        foreach island [dict get $mirror islands] {
            lassign $island x island_gates island_regions
            tupra::mos::row $type $x $y0 $w $island_gates $island_regions below
        }
        set region_list [dict get $mirror regions]
        set last [expr {[llength $region_list] - 1}]
        set ends [expr {max(1, [dict get $cell dummies])}]
        set tracks {}
        set index 0
        foreach region $region_list {
            lassign $region net x
            if {$net eq "ref"} {
                set target $bar_y
            } elseif {$net eq "out"} {
                set target $out_y
            } elseif {$net eq $rail && ($index < $ends || $index > $last - $ends)} {
                set target $near_centre
            } else {
                set target $source_y
            }
            tupra::draw::rect m1 [expr {$x - $half_cut}] [expr {min($y0 + 20, $target)}] \
                [expr {$x + $half_cut}] [expr {max($y1 - 20, $target)}]
            if {$target != $near_centre} {
                tupra::draw::via1 $x $target
            }

            # Inner rail regions reach the rail in Metal2, over the gate tracks
            if {$net eq $rail && $target == $source_y} {
                tupra::draw::rect m2 [expr {$x - $half_track}] [expr {$near_centre - $via_half}] \
                    [expr {$x + $half_track}] [expr {$source_y + $via_half}]
                tupra::draw::via1 $x $near_centre
            } elseif {$net ne $rail} {
                dict lappend tracks $net $x
            }
            incr index
        }

        # Separators tied to the rail through a Metal2 drop
        foreach gate [dict get $mirror gates] role $roles {
            if {$role ne "separator"} continue
            lassign $gate net gx0 gx1
            set centre [expr {(($gx0 + $gx1) / 10) * 5}]
            tupra::draw::rect poly $gx0 [expr {$source_y - $pad / 2}] $gx1 $y0
            tupra::draw::poly_via $centre $source_y
            tupra::draw::rect m2 [expr {$centre - $half_track}] [expr {$near_centre - $via_half}] \
                [expr {$centre + $half_track}] [expr {$source_y + $via_half}]
            tupra::draw::via1 $centre $near_centre
        }

        # Gate bars over each run of mirror fingers. A long gate is contacted at
        # the middle finger. A short one is contacted over the source region
        # nearest the middle, on a bar raised clear of the dummy and separator
        # end caps, because a drain strap stands too close to its own gate.
        set bar_y0 [expr {$bar_y - $pad / 2}]
        set run {}
        foreach gate [concat [dict get $mirror gates] {{end 0 0 0}}] role [concat $roles end] {
            if {$role ni {dummy separator end}} {
                lappend run $gate
                continue
            }
            if {[llength $run] == 0} continue
            set x0 [lindex $run 0 1]
            set x1 [lindex $run end 2]
            if {$short} {
                set middle [expr {($x0 + $x1) / 2}]
                set centre ""
                foreach region $region_list {
                    lassign $region net x
                    if {$net in {ref out} || $x < $x0 - $l_pitch || $x > $x1 + $l_pitch} continue
                    if {$centre eq "" || abs($x - $middle) < abs($centre - $middle)} {
                        set centre $x
                    }
                }
                foreach finger $run {
                    tupra::draw::rect poly [lindex $finger 1] $y1 [lindex $finger 2] $bar_y0
                }
                set x0 [expr {min($x0, $centre - $pad / 2)}]
                set x1 [expr {max($x1, $centre + $pad / 2)}]
            } else {
                lassign [lindex $run [expr {([llength $run] - 1) / 2}]] net gx0 gx1
                set centre [expr {(($gx0 + $gx1) / 10) * 5}]
            }
            tupra::draw::rect poly $x0 $bar_y0 $x1 [expr {$bar_y0 + $pad}]
            tupra::draw::poly_via $centre $bar_y
            dict lappend tracks ref $centre
            set run {}
        }

        # Switch strips with their rail straps and source drops
        dict for {name strip} $strips {
            tupra::mos::row $type [dict get $strip x] $switch_y0 $switch_w \
                [dict get $strip plan_gates] [dict get $strip plan_regions] below
            foreach region [dict get $strip regions] {
                lassign $region net x
                if {$net eq $rail} {
                    tupra::draw::rect m1 [expr {$x - $half_cut}] $near_centre [expr {$x + $half_cut}] [expr {$switch_y1 - 20}]
                } else {
                    tupra::draw::via1 $x $drop_y
                    tupra::draw::centred m1 $x $drop_y $pad $pad
                    tupra::draw::rect m2 [expr {$x - $half_track}] [expr {$drop_y - $via_half}] \
                        [expr {$x + $half_track}] $source_y
                    dict lappend tracks $net $x
                }
            }
            foreach gate [dict get $strip gates] {
                lassign $gate net gx0 gx1
                set centre [expr {(($gx0 + $gx1) / 10) * 5}]
                set level_y [expr {$level_y0 + [dict get $level_of $net] * $level_pitch}]
                tupra::draw::rect poly $gx0 $switch_y1 $gx1 $level_y
                tupra::draw::poly_contact $centre $level_y
            }
        }

        # Source tracks, one per leg
        dict for {net xs} $tracks {
            if {$net in {ref out}} continue
            set xs [lsort -integer $xs]
            set x0 [expr {[lindex $xs 0] - $via_half}]
            set x1 [expr {[lindex $xs end] + $via_half}]
            set short_by [expr {[tupra::rule Mn.d] / $track - ($x1 - $x0)}]
            if {$short_by > 0} {
                set x0 [expr {$x0 - (($short_by + 9) / 10) * 5}]
                set x1 [expr {$x1 + (($short_by + 9) / 10) * 5}]
            }
            tupra::draw::rect m2 $x0 [expr {$source_y - $half_track}] $x1 [expr {$source_y + $half_track}]
        }

        # Gate tracks with their risers. A switch gate net's riser ends in its pin
        # over the rail under the rows; the always-on gate's rises in Metal3 to
        # the far rail instead.
        dict for {net span} $spans_by_net {
            lassign $span x0 x1
            set level_y [expr {$level_y0 + [dict get $level_of $net] * $level_pitch}]
            tupra::draw::rect m1 $x0 [expr {$level_y - $pad / 2}] $x1 [expr {$level_y + $pad / 2}]
            set x [dict get $risers $net]
            tupra::draw::via1 $x $level_y
            if {$net eq $far} {
                set foot [expr {$level_y + $pad / 2 - [tupra::rule Mn.d] / $track}]
                tupra::draw::rect m2 [expr {$x - $half_track}] [expr {($foot / 5) * 5}] \
                    [expr {$x + $half_track}] [expr {$level_y + $pad / 2}]
                via2 $x $level_y
                tupra::draw::rect m3 [expr {$x - $half_track}] [expr {$level_y - $pad / 2}] \
                    [expr {$x + $half_track}] [expr {$far_centre + $pad / 2}]
                via2 $x $far_centre
                tupra::draw::via1 $x $far_centre
                set reach [expr {[tupra::rule Mn.d] / $track / 2 + 10}]
                tupra::draw::rect m2 [expr {$x - $reach}] [expr {$far_centre - $half_track}] \
                    [expr {$x + $reach}] [expr {$far_centre + $half_track}]
            } elseif {$net ne $rail && $row_index == 0} {
                tupra::draw::rect m2 [expr {$x - $half_track}] $pin_y0 [expr {$x + $half_track}] [expr {$level_y + $pad / 2}]
                tupra::draw::pin $net [expr {[lsearch $ports $net] + 1}] m2 \
                    [expr {$x - $half_track}] $pin_y0 [expr {$x + $half_track}] [expr {$pin_y0 + 480}]
            } elseif {$net ne $rail} {
                # Pins of an upper row stand in Metal3 over the far rail of the top row
                set foot [expr {$level_y + $pad / 2 - [tupra::rule Mn.d] / $track}]
                tupra::draw::rect m2 [expr {$x - $half_track}] [expr {($foot / 5) * 5}] \
                    [expr {$x + $half_track}] [expr {$level_y + $pad / 2}]
                via2 $x $level_y
                set pin_top [expr {$total - $lift - $pin_y0}]
                tupra::draw::rect m3 [expr {$x - $half_track}] [expr {$level_y - $pad / 2}] \
                    [expr {$x + $half_track}] $pin_top
                tupra::draw::pin $net [expr {[lsearch $ports $net] + 1}] m3 \
                    [expr {$x - $half_track}] [expr {$pin_top - 480}] [expr {$x + $half_track}] $pin_top
            }
        }

        # Drain tracks
        foreach net {ref out} y [list $bar_y $out_y] {
            if {![dict exists $tracks $net]} continue
            set xs [lsort -integer [dict get $tracks $net]]
            set x0 [expr {[lindex $xs 0] - $via_half}]
            set x1 [expr {[lindex $xs end] + $via_half}]
            set short_by [expr {[tupra::rule Mn.d] / $track - ($x1 - $x0)}]
            if {$short_by > 0} {
                set x0 [expr {$x0 - (($short_by + 9) / 10) * 5}]
                set x1 [expr {$x1 + (($short_by + 9) / 10) * 5}]
            }
            # A track reaches its column west of its pin, so that the label
            # stays on Metal2
            if {[llength $rows] > 1 && ($net eq "ref" || $out_rows > 1)} {
                set column [dict get $columns $net]
                tupra::draw::rect m2 [expr {$column - $via_half}] [expr {$y - $half_track}] \
                    $x0 [expr {$y + $half_track}]
                via2 $column $y
                dict lappend column_ys $net [expr {$lift + $y}]
            }
            if {$net in $pinned} {
                tupra::draw::rect m2 $x0 [expr {$y - $half_track}] $x1 [expr {$y + $half_track}]
                continue
            }
            tupra::draw::pin $net [expr {[lsearch $ports $net] + 1}] m2 \
                $x0 [expr {$y - $half_track}] $x1 [expr {$y + $half_track}]
            lappend pinned $net
        }
        if {$row_index == 0} {
            set first_tracks $tracks
            set first_bar_y $bar_y
        }
        incr row_index
    }
    set tupra::draw::lift 0
    set far_centre [expr {$total - $far_gap + $rail_width / 2}]

    # Reference resistor, tied to the far rail at one end and to the ref
    # track at the other
    if {$resistor ne "none"} {
        set bodies [dict get $resistor bodies]
        set chain [tupra::resistor::chain $edge $chain_y0 [dict get $resistor w] \
            [dict get $resistor l] $bodies n]
        lassign [dict get $chain ends] first last
        if {$bodies % 2} {
            # Odd chains end on a high pad, which rises to the rail in Metal1
            lassign $last pad_x0 - pad_x1 pad_y1
            tupra::draw::rect m1 $pad_x0 $pad_y1 $pad_x1 $far_centre
            set ref_pad $first
        } else {
            lassign $first pad_x0 pad_y0 pad_x1 pad_y1
            set pad_x [expr {(($pad_x0 + $pad_x1) / 10) * 5}]
            set pad_y [expr {(($pad_y0 + $pad_y1) / 10) * 5}]
            tupra::draw::via1 $pad_x $pad_y
            tupra::draw::rect m2 [expr {$pad_x - $half_track}] [expr {$pad_y - $via_half}] \
                [expr {$pad_x + $half_track}] [expr {$far_centre + $via_half}]
            tupra::draw::via1 $pad_x $far_centre
            set ref_pad $last
        }
        lassign $ref_pad pad_x0 pad_y0 pad_x1 pad_y1
        set pad_x [expr {(($pad_x0 + $pad_x1) / 10) * 5}]
        set pad_y [expr {(($pad_y0 + $pad_y1) / 10) * 5}]
        set ref_x0 [expr {[lindex [lsort -integer [dict get $first_tracks ref]] 0] - $via_half}]
        tupra::draw::via1 $pad_x $pad_y
        tupra::draw::rect m2 [expr {$pad_x - $half_track}] [expr {min($pad_y - $via_half, $first_bar_y - $half_track)}] \
            [expr {$pad_x + $half_track}] [expr {max($pad_y + $via_half, $first_bar_y + $half_track)}]
        tupra::draw::rect m2 [expr {$pad_x - $half_track}] [expr {$first_bar_y - $half_track}] \
            $ref_x0 [expr {$first_bar_y + $half_track}]
    }

    # Metal3 columns join the rails, ref and out of stacked rows, each rail
    # through a Via1 and Via2 stack on a Metal2 bar long enough for Mn.d
    if {[llength $rows] > 1} {
        set reach [expr {[tupra::rule Mn.d] / $track / 2 + 10}]
        foreach height $heights lift $lifts {
            dict lappend column_ys near [expr {$lift + $near_centre}]
            dict lappend column_ys far [expr {$lift + $height - $far_gap + $rail_width / 2}]
        }
        dict for {net ys} $column_ys {
            set x [dict get $columns $net]
            if {$net in {near far}} {
                foreach y $ys {
                    tupra::draw::via1 $x $y
                    tupra::draw::rect m2 [expr {$x - $reach}] [expr {$y - $half_track}] \
                        [expr {$x + $reach}] [expr {$y + $half_track}]
                    via2 $x $y
                }
            }
            set ys [lsort -integer $ys]
            tupra::draw::rect m3 [expr {$x - $half_track}] [expr {[lindex $ys 0] - $via_half}] \
                [expr {$x + $half_track}] [expr {[lindex $ys end] + $via_half}]
        }
    }
    set tupra::draw::flip {}

    # Rails with their taps in each row, kept in from the edges as in the
    # delay cell. Inner taps and rails leave the resistor out.
    foreach height $heights lift $lifts plan $plans {
        set y1 [dict get $plan y1]
        set band_bottom [expr {$type eq "p" ? $total - $lift - $height : $lift}]
        set band_top [expr {$band_bottom + $height}]
        set tupra::draw::lift $band_bottom
        set tap_x0 0
        set rail_x0 0
        if {$resistor ne "none" && [llength $rows] > 1} {
            set rail_x0 $band_x
            if {$band_bottom > 0} {
                set tap_x0 $band_x
            }
        }
        tupra::draw::p_tap $tap_x0 $width $rail_width
        # A PMOS cell's n-well and its tap leave the resistor out
        set well_x0 0
        if {$resistor ne "none" && ($type eq "p" || $band_top < $total)} {
            set well_x0 $band_x
        }
        set n_tap_top [tupra::draw::n_tap $well_x0 $width $height $rail_width]
        set n_tap_bottom [expr {$n_tap_top - $tap_height}]
        set p_tap_bottom [tupra::rule pSD.c1]
        if {$type eq "n"} {
            set well_bottom [expr {$n_tap_bottom - [tupra::rule NW.e]}]
            if {$well_bottom < $y1 + [tupra::rule NW.d]} {
                error "tupra: [dict get $cell name]: the n-well of the vdd tap reaches the mirror row"
            }
        } else {
            set well_bottom [expr {$height - $y1 - [tupra::rule NW.c]}]
            if {$well_bottom < $p_tap_bottom + $tap_height + [tupra::rule NW.f]} {
                error "tupra: [dict get $cell name]: the n-well reaches the vss tap"
            }
        }
        tupra::draw::rect nwell $well_x0 $well_bottom $width $height
        if {$band_top == $total} {
            tupra::draw::pin vdd [expr {[lsearch $ports vdd] + 1}] m1 0 [expr {$n_tap_top + 20 - $rail_width}] $width [expr {$n_tap_top + 20}]
        } else {
            tupra::draw::rect m1 $rail_x0 [expr {$n_tap_top + 20 - $rail_width}] $width [expr {$n_tap_top + 20}]
        }
        if {$band_bottom == 0} {
            tupra::draw::pin vss [expr {[lsearch $ports vss] + 1}] m1 0 0 $width $rail_width
        } else {
            tupra::draw::rect m1 $rail_x0 0 $width $rail_width
        }
    }
    set tupra::draw::lift 0

    list 0 0 $width $total
}

