# Switched MIM unit of the capacitor bank

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval mim_unit {
    variable defaults {
        wcap 20 lcap 20 wswitch 4 lswitch 0.15 whold 0.42 lhold 4.0
        wpull 0.42 npull 4 l 0.35 kit sky130A
    }

    # cut size and the pad margin of the lower and upper metal of each via
    variable vias {
        via1 {m2contact 260 metal1 30 metal2 30}
        via2 {m3contact 280 metal2 45 metal3 25}
        via3 {via3 320 metal3 30 metal4 40}
    }
}

# Paint a via and its metal pads, lower left at (x, y)
proc mim_unit::via {kind x y} {
    variable vias
    lassign [dict get $vias $kind] cut size lower below upper above
    set x2 [expr {$x + $size}]
    set y2 [expr {$y + $size}]
    leaf::rect $lower [expr {$x - $below}] [expr {$y - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    leaf::rect $upper [expr {$x - $above}] [expr {$y - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
    leaf::rect $cut $x $y $x2 $y2
}

# Mirror a rectangle about the vertical line at axis / 2
proc mim_unit::mirror {axis rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$axis - $x2}] $y1 [expr {$axis - $x1}] $y2]
}

# Paint a rectangle on the tank P side and its mirror on the tank N side
proc mim_unit::pair {layer axis rect} {
    leaf::rect $layer {*}$rect
    leaf::rect $layer {*}[mirror $axis $rect]
}

proc mim_unit::draw {name args} {
    variable defaults
    variable vias
    set p [leaf::options mim_unit $defaults $args]
    leaf::kit mim_unit [dict get $p kit]
    set wcap [leaf::length mim_unit wcap [dict get $p wcap] 2.0 30.0]
    set lcap [leaf::length mim_unit lcap [dict get $p lcap] 2.0 30.0]
    set wswitch [leaf::length mim_unit wswitch [dict get $p wswitch] 0.42 10.0]
    set lswitch [leaf::length mim_unit lswitch [dict get $p lswitch] 0.15 4.0]
    set whold [leaf::length mim_unit whold [dict get $p whold] 0.42 10.0]
    set lhold [leaf::length mim_unit lhold [dict get $p lhold] 0.15 8.0]
    set wpull [leaf::length mim_unit wpull [dict get $p wpull] 0.42 10.0]
    set npull [leaf::count mim_unit npull [dict get $p npull] 1 8]

    # every pfet of the block is drawn at one length
    set l [leaf::length mim_unit l [dict get $p l] 0.35 0.35]

    # switch with its source (node A) at x = 0, holds 0.4 um out to leave room for the risers
    leaf::begin $name
    set switch [leaf::stack nfet $wswitch [list $lswitch] 0 0]
    set axis [lindex [dict get $switch box] 2]
    set holdp [leaf::stack nfet $whold [list $lhold] [expr {-930 - $lhold}] 0]
    set holdn [leaf::stack nfet $whold [list $lhold] [expr {$axis + 400}] 0]
    set top [expr {max($wswitch, $whold)}]

    # pull-up stacks in a row above, drain of the P stack at x = -40
    set bottom [expr {$top + 825}]
    set pulln [leaf::stack pfet $wpull [lrepeat $npull $l] [expr {$axis + 40}] $bottom]
    lassign [dict get $pulln box] x1 - x2
    set pullp [leaf::stack pfet $wpull [lrepeat $npull $l] [expr {-40 - ($x2 - $x1)}] $bottom]
    set left [expr {min(-930 - $lhold, [lindex [dict get $pullp box] 0] - 250)}]
    set right [expr {$axis - $left}]

    # substrate tap below, well tap and n-well above
    set vss [leaf::tap psub $left $right -270]
    set crown [expr {$bottom + $wpull + 940}]
    set vdd [leaf::tap nsub $left $right $crown]
    leaf::rect nwell [expr {$left - 180}] [expr {$bottom - 180}] [expr {$right + 180}] [expr {$crown + 180}]

    # switch nodes: hold drain, switch source and riser to the pull-up drain
    set rise [expr {$bottom + $wpull}]
    pair metal1 $axis [list -640 0 -50 $whold]
    pair metal1 $axis [list -350 0 240 $wswitch]
    pair metal1 $axis [list -360 0 -40 $rise]

    # hold sources and pull-up sources to the taps
    lassign [dict get $holdp s] x1
    pair metal1 $axis [list $x1 -555 [expr {$x1 + 230}] 0]
    lassign [dict get $pullp s] x1
    pair metal1 $axis [list [expr {$x1 - 260}] $bottom [expr {$x1 + 135}] [expr {$crown - 55}]]

    # enable from the switch gate up to a bar over the pull-up gates
    lassign [dict get $switch g1] x1 y1 x2
    set enable [list $x1 $y1 $x2 [expr {$rise + 495}]]
    leaf::rect metal1 {*}$enable
    set x1 [lindex [dict get $pullp g1] 0]
    set x2 [lindex [dict get $pulln g$npull] 2]
    leaf::rect metal1 $x1 [expr {$rise + 205}] $x2 [expr {$rise + 495}]

    # hold gates joined on metal2 under the pull-up row
    lassign [dict get $holdp g1] x1 y1
    set x2 [lindex [dict get $holdn g1] 2]
    set hold [list $x1 $y1 $x2 [expr {$y1 + 320}]]
    leaf::rect metal1 $x1 $y1 [expr {$x1 + 290}] [expr {$y1 + 320}]
    leaf::rect metal1 [expr {$x2 - 290}] $y1 $x2 [expr {$y1 + 320}]

    # Keep each MIM 1.4 um from the metal3 via pad, because capm.2b wants 1.2 um between
    # other metal3 and the MIM grown by 0.14 um. The bottom plate goes to the tank.
    set edge [expr {min($left - 180, -1600)}]
    set plate [list [expr {$edge - $wcap - 400}] -610 $edge [expr {$lcap - 210}]]
    lassign $plate x1 y1 x2 y2
    set mim [list [expr {$x1 + 200}] [expr {$y1 + 200}] [expr {$x2 - 200}] [expr {$y2 - 200}]]
    lassign $mim x1 y1 x2 y2
    pair metal3 $axis $plate
    pair mimcap $axis $mim
    pair metal4 $axis $mim

    # top plate strap out to the via stack over the riser
    set via [expr {$top + 700}]
    pair metal4 $axis [list [expr {$x2 - 500}] [expr {min($via + 660, $y2 - 400)}] 0 [expr {$via + 1060}]]
    pair metal3 $axis [list -400 [expr {$via + 275}] 0 [expr {$via + 1060}]]
    pair metal2 $axis [list -385 [expr {$via - 30}] -15 [expr {$via + 625}]]

    # ports
    leaf::pin TANKP metal3 1 signal {*}$plate
    leaf::pin TANKN metal3 2 signal {*}[mirror $axis $plate]
    leaf::pin EN metal1 3 signal {*}$enable
    leaf::pin HOLD metal2 4 signal {*}$hold
    leaf::pin VDD metal1 5 power {*}$vdd
    leaf::pin VSS metal1 6 ground {*}$vss

    # vias last, so no later paint covers them
    foreach {kind x y} [list via1 -330 $via via2 -340 [expr {$via + 300}] via3 -360 [expr {$via + 700}]] {
        via $kind $x $y
        via $kind [expr {$axis - $x - [lindex [dict get $vias $kind] 1]}] $y
    }
    lassign $mim x1 y1 x2 y2
    pair mimcapcontact $axis [list [expr {$x1 + 80}] [expr {$y1 + 80}] [expr {$x2 - 80}] [expr {$y2 - 80}]]
    foreach device [list $holdp $holdn] {
        lassign [dict get $device g1] x1 y1
        via via1 [expr {$x1 + 15}] [expr {$y1 + 30}]
    }
}

leaf::main mim_unit [info script]
