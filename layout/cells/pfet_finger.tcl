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

    # tap 0.27 um from the diffusion (difftap.3)
    leaf::finger pfet $w [list $l] 270 {D d signal G g1 signal S s signal B b power}
}

leaf::main pfet_finger [info script]
