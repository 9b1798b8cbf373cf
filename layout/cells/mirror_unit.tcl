# nfet_01v8_lvt mirror device with series enable switch

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval mirror_unit {
    variable defaults {w 2.0 l 1.0 lswitch 0.15 kit sky130A}
}

proc mirror_unit::draw {name args} {
    variable defaults
    set p [leaf::options mirror_unit $defaults $args]
    leaf::kit mirror_unit [dict get $p kit]
    set w [leaf::length mirror_unit w [dict get $p w] 0.42 10.0]
    set l [leaf::length mirror_unit l [dict get $p l] 0.15 4.0]
    set lswitch [leaf::length mirror_unit lswitch [dict get $p lswitch] 0.15 4.0]

    # mirror gate at the source end, switch gate at the drain end
    leaf::begin $name

    # tap 0.27 um from the diffusion (difftap.3)
    leaf::finger nfet $w [list $l $lswitch] 270 {D d signal EN g2 signal G g1 signal S s signal B b ground}
}

leaf::main mirror_unit [info script]
