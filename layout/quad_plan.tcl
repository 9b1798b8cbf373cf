# Floorplan of the -Gm quad

source [file join [file dirname [file normalize [info script]]] cells leaf.tcl]

namespace eval quad_plan {
    # finger spacing in x (difftap.3) and the row's tap strip, in nm
    variable gap 270
    variable tap 340

    # met2 tracks over the diffusion and in the gate zone
    variable track 280
    variable track_space 140

    # met3 straps, met3 buses and the guard ring
    variable strap 1000
    variable strap_space 400
    variable met3_space 300
    variable ring 500
    variable margin 310
    variable implant 125
}

# Return the drawn box of one finger as the leaf's stack draws it, with its gate pad's centre
proc quad_plan::finger {w l} {
    set width [expr {2 * $leaf::sd + $l}]
    set centre [expr {$leaf::sd + [leaf::grid [expr {$l / 2}]]}]
    return [dict create width $width w $w l $l centre $centre]
}

# Return the row pairs of one pair of devices, fewest first, as counts of fingers a row
proc quad_plan::splits {fingers} {
    set found {}
    for {set pairs 1} {$pairs <= $fingers} {incr pairs} {
        if {$fingers % $pairs == 0 && ($fingers / $pairs) % 4 == 0} {
            lappend found $pairs
        }
    }
    return $found
}

# Lay out the rows of one pair from the diffusion bottom of its first row at y
#
# A pair is a row drawn upright and a row flipped over it, gates facing. The
# gate zone between them holds one device's gate tracks on each row's pads and
# the other's track in the middle, which its pads reach on metal1 jogs into the
# gap beside each finger. Every other pair swaps the two, so that both tank
# pins carry as much jog metal.
proc quad_plan::pair {w y} {
    set lower $y
    set a [expr {$lower + $w + 350}]
    set b [expr {$a + 840}]
    set upper [expr {$b + 350}]
    return [dict create lower $lower upper $upper pad_a $a pad_b $b middle [expr {$a + 420}] \
        next [expr {$upper + $w + 880}]]
}

# Return the three track centres over a row's diffusion, above its bottom
proc quad_plan::tracks {w} {
    variable track
    variable track_space
    set span [expr {3 * $track + 2 * $track_space}]
    if {$w < $span} {
        error "quad_plan: a finger of [expr {$w / 1000.0}] um is narrower than the [expr {$span / 1000.0}] um that its three tracks take"
    }
    set first [leaf::grid [expr {($w - $span) / 2 + $track / 2}]]
    set pitch [expr {$track + $track_space}]
    return [list $first [expr {$first + $pitch}] [expr {$first + 2 * $pitch}]]
}

# Plan the quad for fingers a device of each kind, sizes in um
#
# Returns a dict in nm: the rows (kind, diffusion bottoms of the lower and the
# flipped upper row, gate-zone tracks), the tap strips, the n-wells, the
# straps, the buses, the ring's inner box, the whole box and the dummy counts.
proc quad_plan::plan {nfet pfet} {
    variable gap
    variable tap
    variable strap
    variable strap_space
    variable met3_space
    variable ring
    variable margin

    # sizes and counts
    set kinds {}
    foreach kind {nfet pfet} sizes [list $nfet $pfet] {
        foreach key {fingers w l} {
            if {![dict exists $sizes $key]} {
                error "quad_plan: the $kind has no $key"
            }
        }
        set fingers [dict get $sizes fingers]
        if {![string is integer -strict $fingers] || $fingers < 4 || $fingers % 4} {
            error "quad_plan: $fingers $kind fingers a device is no multiple of 4, which ABBA needs"
        }
        set w [leaf::length quad_plan w [dict get $sizes w] 0.42 10.0]
        set l [leaf::length quad_plan l [dict get $sizes l] 0.15 4.0]
        dict set kinds $kind [dict merge [finger $w $l] [dict create fingers $fingers \
            pitch [expr {2 * $leaf::sd + $l + $gap}]]]
    }
    set nfets [dict get $kinds nfet fingers]
    set pfets [dict get $kinds pfet fingers]
    if {$nfets % $pfets} {
        error "quad_plan: $nfets nfet fingers are no multiple of the $pfets pfet fingers"
    }

    # the split whose box is the squarest
    set best ""
    foreach pairs [splits $pfets] {
        set row [expr {$pfets / $pairs}]
        set plan [layout $kinds $row $pairs [expr {$nfets / $row}]]
        lassign [dict get $plan box] x1 y1 x2 y2
        set skew [expr {abs(log(double($x2 - $x1) / ($y2 - $y1)))}]
        if {$best eq "" || $skew < $best} {
            set best $skew
            set chosen $plan
        }
    }
    return $chosen
}

# Place every part for a row length and the pairs of each kind
#
# The pfet pairs sit between two halves of the nfet pairs, so that both tank
# buses, one below and one above, see alike surroundings.
proc quad_plan::layout {kinds row pfet_pairs nfet_pairs} {
    variable track
    variable gap
    variable tap
    variable strap
    variable strap_space
    variable met3_space
    variable ring
    variable margin
    variable implant
    set nfet [dict get $kinds nfet]
    set pfet [dict get $kinds pfet]

    # row lengths, both kinds centred on the wider
    set length {}
    foreach kind {nfet pfet} {
        dict set length $kind [expr {($row + 2) * [dict get $kinds $kind pitch] - $gap}]
    }
    set wide [expr {max([dict get $length nfet], [dict get $length pfet])}]
    set left [expr {$ring + $margin}]
    set start {}
    foreach kind {nfet pfet} {
        dict set start $kind [leaf::grid [expr {$left + ($wide - [dict get $length $kind]) / 2}]]
    }

    # rows from the bottom: nfet pairs, pfet pairs in their n-well, nfet pairs
    set lower [expr {$nfet_pairs / 2}]
    set rows {}
    set strips {}
    set spans {}
    set wells {}
    set y [expr {$ring + $gap}]
    foreach {kind pairs} [list nfet $lower pfet $pfet_pairs nfet [expr {$nfet_pairs - $lower}]] {
        set w [dict get $kinds $kind w]
        set type [expr {$kind eq "nfet" ? "psub" : "nsub"}]

        # the n-well 0.13 um from the p taps on both sides, enclosing its own taps by 0.18 um
        if {$kind eq "pfet"} {
            set well_bottom [expr {$y + 130}]
            set y [expr {$well_bottom + 180}]
        }
        set bottom $y
        lappend strips [list $type $y]
        set y [expr {$y + $tap + $gap}]
        for {set index 0} {$index < $pairs} {incr index} {
            set pair [pair $w $y]
            lappend rows [dict merge $pair [dict create kind $kind swap [expr {$index % 2}]]]
            set y [dict get $pair next]
            lappend strips [list $type [expr {$y - $gap - $tap}]]
        }
        set y [expr {$y - $gap}]
        lappend spans [list $kind $bottom $y]
        if {$kind eq "pfet"} {
            lappend wells [list [expr {$left - 180}] $well_bottom [expr {$left + $wide + 180}] [expr {$y + 180}]]
            set y [expr {$y + 180 + 130}]
        }
    }
    set inner_top [expr {$y + $gap}]

    # straps: the tank pins' pair about each tail or supply strap, over the narrower rows
    set narrow_kind [expr {[dict get $length nfet] <= [dict get $length pfet] ? "nfet" : "pfet"}]
    set x1 [expr {[dict get $start $narrow_kind] + 500}]
    set x2 [expr {[dict get $start $narrow_kind] + [dict get $length $narrow_kind] - 500}]
    set pitch [expr {$strap + $strap_space}]
    set groups [expr {($x2 - $x1 + $strap_space) / (3 * $pitch)}]
    if {$groups < 1} {
        error "quad_plan: a row of $row fingers leaves no room for one group of straps"
    }
    set x [leaf::grid [expr {$x1 + ($x2 - $x1 + $strap_space - 3 * $groups * $pitch) / 2}]]
    set straps {}
    for {set index 0} {$index < $groups} {incr index} {
        foreach net {TANKP SUPPLY TANKN} {
            lappend straps [list $net $x [expr {$x + $strap}]]
            set x [expr {$x + $pitch}]
        }
    }

    # the ring around all, with the tank buses on metal3 over its bottom and top sides
    #
    # A bus ends one metal3 space short of the straps of other nets, which reach
    # the lowest track of the first row and the highest of the last.
    set inner_right [expr {$left + $wide + $margin}]
    set ring_box [list $ring $ring $inner_right $inner_top]
    set top [expr {$inner_top + $ring}]
    lassign [tracks [dict get $nfet w]] first - last
    set lowest [expr {[dict get [lindex $rows 0] lower] + $first - $track / 2 - 25}]
    set highest [expr {[dict get [lindex $rows end] upper] + $last + $track / 2 + 25}]
    set buses [dict create TANKN [list $left 0 [expr {$left + $wide}] [expr {$lowest - $met3_space}]] \
        TANKP [list $left [expr {$highest + $met3_space}] [expr {$left + $wide}] $top]]

    # the tap's select layer reaches past the ring, and the area counts it
    set box [list -$implant -$implant [expr {$inner_right + $ring + $implant}] [expr {$top + $implant}]]
    return [dict create kinds $kinds row $row pairs [dict create nfet $nfet_pairs pfet $pfet_pairs] \
        start $start length $length rows $rows strips $strips straps $straps buses $buses \
        wells $wells spans $spans lowest $lowest highest $highest ring $ring_box box $box \
        dummies [dict create nfet [expr {4 * $nfet_pairs}] pfet [expr {4 * $pfet_pairs}]]]
}

# Return the device and mirroring of a finger in a row: ABBA, or BAAB on the flipped row
proc quad_plan::device {index flipped} {
    set group [expr {$index % 4}]
    set device [expr {($group == 0 || $group == 3) != $flipped ? "A" : "B"}]
    return [list $device [expr {$group >= 2}]]
}

# Return the area of the planned quad in um2
proc quad_plan::area {plan} {
    lassign [dict get $plan box] x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]
}
