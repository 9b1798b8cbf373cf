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

# Draw the corner and side cells of a ring named name, sizes in um
proc guard_ring::cells {name width inner_x inner_y} {
    set corner ${name}_corner
    guard_corner::draw $corner -width $width
    set side_x ${name}_x
    guard_segment::draw $side_x -length $inner_x -width $width
    set side_y $side_x
    if {$inner_y != $inner_x} {
        set side_y ${name}_y
        guard_segment::draw $side_y -length $inner_y -width $width
    }
    return [list $corner $side_x $side_y]
}

# Place the cells of a ring into the cell being drawn, lower left at (x0, y0), sizes in nm
proc guard_ring::pieces {cells width inner_x inner_y x0 y0} {
    lassign $cells corner side_x side_y
    set right [expr {$x0 + $width + $inner_x}]
    set top [expr {$y0 + $width + $inner_y}]
    foreach {x y} [list $x0 $y0 $right $y0 $x0 $top $right $top] {
        guard_ring::place $corner 0 $x $y
    }
    guard_ring::place $side_x 0 [expr {$x0 + $width}] $y0
    guard_ring::place $side_x 0 [expr {$x0 + $width}] $top
    guard_ring::place $side_y 90 $x0 [expr {$y0 + $width}]
    guard_ring::place $side_y 90 $right [expr {$y0 + $width}]
}

proc guard_ring::draw {name args} {
    variable defaults
    set p [leaf::options guard_ring $defaults $args]
    leaf::kit guard_ring [dict get $p kit]
    set width [leaf::length guard_ring width [dict get $p width] 0.29 5.0]
    set inner_x [leaf::length guard_ring inner_x [dict get $p inner_x] 0.41 200.0]
    set inner_y [leaf::length guard_ring inner_y [dict get $p inner_y] 0.41 200.0]

    set cells [guard_ring::cells $name [dict get $p width] [dict get $p inner_x] [dict get $p inner_y]]
    leaf::begin $name
    guard_ring::pieces $cells $width $inner_x $inner_y 0 0
    leaf::pin VSS metal1 1 ground 0 0 $width $width
}

leaf::main guard_ring [info script]
