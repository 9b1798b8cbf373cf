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

    # tap 0.27 um from the diffusion (difftap.3)
    leaf::finger nfet $w [list $l] 270 {D d signal G g1 signal S s signal B b ground}
}

leaf::main nfet_finger [info script]
