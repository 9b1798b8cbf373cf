# nfet_01v8_lvt finger with substrate tap

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval nfet_finger {
    variable defaults {w 2.0 l 0.15 kit sky130A}
}

proc nfet_finger::draw {name args} {
    variable defaults
    set p [leaf::options nfet_finger $defaults $args]
    leaf::kit nfet_finger [dict get $p kit]
    set w [leaf::length nfet_finger w [dict get $p w] 0.42 10.0]
    set l [leaf::length nfet_finger l [dict get $p l] 0.15 4.0]

    leaf::begin $name
    set device [leaf::stack nfet $w [list $l] 0 0]
    set right [lindex [dict get $device box] 2]
    set strap [leaf::tap psub 0 $right -270]

    leaf::pin D metal1 1 signal {*}[dict get $device d]
    leaf::pin G metal1 2 signal {*}[dict get $device g1]
    leaf::pin S metal1 3 signal {*}[dict get $device s]
    leaf::pin B metal1 4 ground {*}$strap
}

leaf::main nfet_finger [info script]
