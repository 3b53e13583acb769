# Painting in nm on Magic's layers

namespace eval tupra::draw {
    variable flip {}
    variable lift 0
}

proc tupra::draw::um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

# Raise a y value by lift, then mirror it about the line flip / 2 while flip
# is set, so that a generator can draw stacked rows from one plan and a PMOS
# cell as the upside-down plan of an NMOS one
proc tupra::draw::y {value} {
    variable flip
    variable lift
    set value [expr {$value + $lift}]
    if {$flip eq ""} {return $value}
    expr {$flip - $value}
}

# Paint one rectangle, corners in any order
proc tupra::draw::rect {layer x0 y0 x1 y1} {
    set y0 [y $y0]
    set y1 [y $y1]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    if {$x0 == $x1 || $y0 == $y1} return
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % 5 != 0} {
            error "tupra: $layer at $x0 $y0 $x1 $y1 is off the 5 nm grid"
        }
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Rectangle centred on a point
proc tupra::draw::centred {layer x y width height} {
    set half_w [expr {$width / 2}]
    set half_h [expr {$height / 2}]
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $width - $half_w}] [expr {$y + $height - $half_h}]
}

# Cut count and span of a contact column in a given length
proc tupra::draw::cuts {length enclosure} {
    set size [tupra::rule Cnt.a]
    set pitch [expr {$size + [tupra::rule Cnt.b]}]
    set count [expr {($length - 2 * $enclosure + [tupra::rule Cnt.b]) / $pitch}]
    if {$count < 1} {
        error "tupra: $length nm holds no contact"
    }
    list $count [expr {$count * $pitch - [tupra::rule Cnt.b]}]
}

# Contact column on diffusion, centred at x, inside y0..y1, with its Metal1
proc tupra::draw::diffusion_contact {type x y0 y1} {
    lassign [cuts [expr {$y1 - $y0}] [tupra::rule Cnt.c]] count span
    set bottom [expr {$y0 + (($y1 - $y0 - $span) / 10) * 5}]
    set top [expr {$bottom + $span}]
    set half [expr {[tupra::rule Cnt.a] / 2}]
    rect $type [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    set cap [tupra::rule M1.c1]
    rect m1 [expr {$x - $half}] [expr {$bottom - $cap}] [expr {$x + $half}] [expr {$top + $cap}]
    list $bottom $top
}

# Poly contact with its poly and Metal1 pads
proc tupra::draw::poly_contact {x y} {
    set cut [tupra::rule Cnt.a]
    set pad [expr {$cut + 2 * [tupra::rule Cnt.d]}]
    centred poly $x $y $pad $pad
    centred pc $x $y $cut $cut
    centred m1 $x $y $cut [expr {$cut + 2 * [tupra::rule M1.c1]}]
}

# Via1 with Metal1 and Metal2 pads wide enough for both endcaps
proc tupra::draw::via1 {x y} {
    set cut [tupra::rule V1.a]
    set region [expr {$cut + 2 * 5}]
    centred m1 $x $y [expr {$cut + 2 * [tupra::rule V1.c]}] [expr {$cut + 2 * [tupra::rule V1.c1]}]
    centred m2 $x $y $region $region
    centred via1 $x $y $region $region
}

# Via2 with Metal2 and Metal3 regions; the wires on it give the endcaps
proc tupra::draw::via2 {x y} {
    set region [expr {[tupra::rule V2.a] + 2 * [tupra::rule V2.c]}]
    centred m2 $x $y $region $region
    centred m3 $x $y $region $region
    centred via2 $x $y $region $region
}

# Via3 with Metal3 and Metal4 regions; the wires on it give the endcaps
proc tupra::draw::via3 {x y} {
    set region [expr {[tupra::rule V3.a] + 2 * [tupra::rule V3.c]}]
    centred m3 $x $y $region $region
    centred m4 $x $y $region $region
    centred via3 $x $y $region $region
}

# Contacted p-tap of a row cell's vss rail from x0 to x1, kept in from both
# ends so that abutted cells keep their pSD space
proc tupra::draw::p_tap {x0 x1 rail} {
    set height [expr {$rail - 40}]
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set inset [expr {[tupra::rule pSD.c1] + [tupra::rule pSD.b] / 2}]
    set enclosure [tupra::rule Cnt.c]
    set bottom [tupra::rule pSD.c1]
    set middle [expr {$bottom + $height / 2}]
    rect psd [expr {$x0 + $inset}] $bottom [expr {$x1 - $inset}] [expr {$bottom + $height}]
    rect psc [expr {$x0 + $inset + $enclosure}] [expr {$middle - $half_cut}] \
        [expr {$x1 - $inset - $enclosure}] [expr {$middle + $half_cut}]
}

# Contacted n-tap of a row cell's vdd rail from x0 to x1, held the n-well
# enclosure under the cell's top; returns the tap's top
proc tupra::draw::n_tap {x0 x1 top rail} {
    set height [expr {$rail - 40}]
    set half_cut [expr {[tupra::rule Cnt.a] / 2}]
    set inset [tupra::rule NW.e]
    set enclosure [tupra::rule Cnt.c]
    set tap_top [expr {$top - $inset}]
    set tap_bottom [expr {$tap_top - $height}]
    set middle [expr {($tap_bottom + $tap_top) / 2}]
    rect nsd [expr {$x0 + $inset}] $tap_bottom [expr {$x1 - $inset}] $tap_top
    rect nsc [expr {$x0 + $inset + $enclosure}] [expr {$middle - $half_cut}] \
        [expr {$x1 - $inset - $enclosure}] [expr {$middle + $half_cut}]
    return $tap_top
}

# Poly contact and Via1 stacked, on one Metal1 pad
proc tupra::draw::poly_via {x y} {
    poly_contact $x $y
    via1 $x $y
    centred m1 $x $y 300 300
}

# Label a port on metal drawn in this cell, near the shape's lower left corner
proc tupra::draw::pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set size [expr {min(100, $x1 - $x0, $y1 - $y0)}]
    set lx [expr {$x0 + 50}]
    set ly [expr {$y0 + ($y1 - $y0 - $size) / 10 * 5}]
    set ly0 [y $ly]
    set ly1 [y [expr {$ly + $size}]]
    box values [um $lx] [um [expr {min($ly0, $ly1)}]] [um [expr {$lx + $size}]] [um [expr {max($ly0, $ly1)}]]
    label $name FreeSans 0.1 0 0 0 c $layer
    select clear
    # Magic's port command fails inside a proc unless called by its full name
    if {[catch {magic::port make $index} message]} {
        error "tupra: port $name could not be made: $message"
    }
}
