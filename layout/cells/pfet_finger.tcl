# pfet_01v8_lvt finger in its n-well with well tap

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval pfet_finger {
    variable defaults {w 4.0 l 0.35 kit sky130A}
}

proc pfet_finger::draw {name args} {
    variable defaults
    set p [leaf::options pfet_finger $defaults $args]
    leaf::kit pfet_finger [dict get $p kit]
    set w [leaf::length pfet_finger w [dict get $p w] 0.42 10.0]

    # every pfet of the block is drawn at one length
    set l [leaf::length pfet_finger l [dict get $p l] 0.35 0.35]

    leaf::begin $name
    set device [leaf::stack pfet $w [list $l] 0 0]
    set right [lindex [dict get $device box] 2]
    set strap [leaf::tap nsub 0 $right -270]
    leaf::rect nwell -180 -790 [expr {$right + 180}] [expr {$w + 180}]

    leaf::pin D metal1 1 signal {*}[dict get $device d]
    leaf::pin G metal1 2 signal {*}[dict get $device g1]
    leaf::pin S metal1 3 signal {*}[dict get $device s]
    leaf::pin B metal1 4 power {*}$strap
}

leaf::main pfet_finger [info script]
