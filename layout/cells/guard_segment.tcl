# Substrate guard-ring segment

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval guard_segment {
    variable defaults {length 10.0 width 0.6 kit sky130A}

    # contact area inset from the sides (licon.5a) and from the ends (licon.7)
    variable side 40
    variable end 120
}

# Draw a strip of tap, li and metal1 from (0, 0) to (length, width) in nm
proc guard_segment::strip {length width} {
    variable side
    variable end
    leaf::rect psubstratepdiff 0 0 $length $width
    leaf::rect locali 0 0 $length $width
    leaf::rect metal1 0 0 $length $width

    # keep the cuts clear of the ends, so they keep their spacing to the next piece
    set box [list $end $side [expr {$length - $end}] [expr {$width - $side}]]
    leaf::rect psubstratepcontact {*}$box
    leaf::rect viali {*}$box
}

proc guard_segment::draw {name args} {
    variable defaults
    set p [leaf::options guard_segment $defaults $args]
    leaf::kit guard_segment [dict get $p kit]
    set length [leaf::length guard_segment length [dict get $p length] 0.41 200.0]

    # the least width of the corner, so the pieces of a ring share it
    set width [leaf::length guard_segment width [dict get $p width] 0.29 5.0]

    leaf::begin $name
    guard_segment::strip $length $width
    leaf::pin VSS metal1 1 ground 0 0 $length $width
}

leaf::main guard_segment [info script]
