# Substrate guard-ring corner

source [file join [file dirname [file normalize [info script]]] guard_segment.tcl]

namespace eval guard_corner {
    variable defaults {width 0.6 kit sky130A}
}

proc guard_corner::draw {name args} {
    variable defaults
    set p [leaf::options guard_corner $defaults $args]
    leaf::kit guard_corner [dict get $p kit]

    # a narrower strap square falls short of the m1.6 metal1 area (0.083 um2)
    set width [leaf::length guard_corner width [dict get $p width] 0.29 5.0]

    leaf::begin $name
    leaf::rect psubstratepdiff 0 0 $width $width
    leaf::rect locali 0 0 $width $width

    # add cuts when they fit as far in as at the segment ends
    set inset $guard_segment::end
    if {$width - 2 * $inset >= 170} {
        set far [expr {$width - $inset}]
        leaf::rect psubstratepcontact $inset $inset $far $far
        leaf::rect viali $inset $inset $far $far
    }
    leaf::pin VSS metal1 1 ground 0 0 $width $width
}

leaf::main guard_corner [info script]
