# Closed substrate guard ring

set here [file dirname [file normalize [info script]]]
source [file join $here cells guard_segment.tcl]
source [file join $here cells guard_corner.tcl]

namespace eval guard_ring {
    variable defaults {width 0.6 inner_x 10.0 inner_y 10.0 kit sky130A}
}

# Place a subcell with its lower left corner at (x, y) in nm
proc guard_ring::place {cell orientation x y} {
    ::magic::box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
    ::magic::getcell $cell $orientation
}

proc guard_ring::draw {name args} {
    variable defaults
    set p [leaf::options guard_ring $defaults $args]
    leaf::kit guard_ring [dict get $p kit]
    set width [leaf::length guard_ring width [dict get $p width] 0.29 5.0]
    set inner_x [leaf::length guard_ring inner_x [dict get $p inner_x] 0.41 200.0]
    set inner_y [leaf::length guard_ring inner_y [dict get $p inner_y] 0.41 200.0]

    # draw the pieces
    set corner ${name}_corner
    guard_corner::draw $corner -width [dict get $p width]
    set side_x ${name}_x
    guard_segment::draw $side_x -length [dict get $p inner_x] -width [dict get $p width]
    set side_y $side_x
    if {$inner_y != $inner_x} {
        set side_y ${name}_y
        guard_segment::draw $side_y -length [dict get $p inner_y] -width [dict get $p width]
    }

    # place corners and sides, the upright sides turned by 90 degrees
    leaf::begin $name
    set right [expr {$width + $inner_x}]
    set top [expr {$width + $inner_y}]
    foreach {x y} [list 0 0 $right 0 0 $top $right $top] {
        guard_ring::place $corner 0 $x $y
    }
    guard_ring::place $side_x 0 $width 0
    guard_ring::place $side_x 0 $width $top
    guard_ring::place $side_y 90 0 $width
    guard_ring::place $side_y 90 $right $width

    leaf::pin VSS metal1 1 ground 0 0 $width $width
}

leaf::main guard_ring [info script]
