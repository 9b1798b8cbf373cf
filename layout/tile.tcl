# Tiler of the sro_core sub-cells

set here [file dirname [file normalize [info script]]]
source [file join $here quad_plan.tcl]
source [file join $here guard_ring.tcl]

namespace eval tile {
    variable defaults {sizes build/sizing/sro.dict kit sky130A}

    # nets of the two devices of a pair, by terminal
    variable nets {
        A {drain TANKP gate TANKN}
        B {drain TANKN gate TANKP}
    }
}

# Read the quad's sizes from the engine's sizes file
proc tile::read_quad {path} {
    if {![file readable $path]} {
        error "tile: the sizes file $path cannot be read, run make sizing first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "tile: $path line $number cannot be read"
        }
        dict set sizes {*}$line
    }
    if {![dict exists $sizes quad]} {
        error "tile: $path has no quad"
    }
    set quad [dict get $sizes quad]
    set found {}
    foreach kind {nfet pfet} {
        foreach key {fingers w l} {
            if {![dict exists $quad ${kind}_$key]} {
                error "tile: the quad in $path has no ${kind}_$key"
            }
            dict set found $kind $key [dict get $quad ${kind}_$key]
        }
    }
    return $found
}

# Paint a contact with its cut area given by its centre and size in nm
proc tile::cut {layer x y width height} {
    set half_w [leaf::grid [expr {$width / 2}]]
    set half_h [leaf::grid [expr {$height / 2}]]
    leaf::rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Draw the unit finger of one kind, and its dummy with every terminal joined to the tap
proc tile::fingers {name kind w l} {
    set cells {}
    foreach role {unit dummy} {
        set cell ${name}_${kind}[expr {$role eq "dummy" ? "_dummy" : ""}]
        leaf::begin $cell
        set device [leaf::stack $kind $w [list $l] 0 0]
        set width [lindex [dict get $device box] 2]
        if {$kind eq "pfet"} {
            leaf::rect nwell -180 -180 [expr {$width + 180}] [expr {$w + 180}]
        }

        # a pfet's source to its n tap, the dummy's source, drain and gate to the tap strip
        if {$kind eq "pfet" && $role eq "unit"} {
            lassign [dict get $device s] x1 - x2
            leaf::rect metal1 $x1 -400 $x2 0
        }
        if {$role eq "dummy"} {
            lassign [dict get $device s] x1 - x2
            leaf::rect metal1 $x1 -400 $x2 0
            lassign [dict get $device d] x1 - x2
            leaf::rect metal1 $x1 -400 $x2 0
            lassign [dict get $device g1] gx1 - gx2
            leaf::rect metal1 [expr {($gx1 + $gx2) / 2}] $w $x2 [expr {$w + 495}]
        }
        ::magic::select top cell
        set box [lmap value [::magic::box values] {expr {$value * 5}}]
        dict set cells $role [dict create name $cell box $box device $device]
    }
    return $cells
}

# Place a finger with its diffusion's lower left at (x, y), mirrored in x or flipped in y
proc tile::place {finger x y mirrored flipped} {
    lassign [dict get $finger box] bx1 by1 bx2 by2
    set width [lindex [dict get $finger device box] 2]
    set w [lindex [dict get $finger device s] 3]
    set llx [expr {$mirrored ? $x + $width - $bx2 : $x + $bx1}]
    set lly [expr {$flipped ? $y + $w - $by2 : $y + $by1}]
    ::magic::box values [expr {$llx / 5}] [expr {$lly / 5}] [expr {$llx / 5}] [expr {$lly / 5}]
    ::magic::getcell [dict get $finger name] [lindex {0 h v 180} [expr {$mirrored + 2 * $flipped}]]

    # the placed finger's parts in the quad's frame
    set parts {}
    foreach part {s d g1} {
        lassign [dict get $finger device $part] x1 y1 x2 y2
        if {$mirrored} {
            lassign [list [expr {$x + $width - $x2}] [expr {$x + $width - $x1}]] x1 x2
        } else {
            lassign [list [expr {$x + $x1}] [expr {$x + $x2}]] x1 x2
        }
        if {$flipped} {
            lassign [list [expr {$y + $w - $y2}] [expr {$y + $w - $y1}]] y1 y2
        } else {
            lassign [list [expr {$y + $y1}] [expr {$y + $y2}]] y1 y2
        }
        dict set parts $part [list $x1 $y1 $x2 $y2]
    }
    return $parts
}

# Join a metal1 strip to a metal2 track through one via1 at height y
proc tile::via1 {box y} {
    lassign $box x1 - x2
    set x [leaf::grid [expr {($x1 + $x2) / 2}]]
    leaf::rect metal1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    tile::cut via1 $x $y 260 260
}

# Draw one row pair of fingers with its tracks, and return the tracks by net
proc tile::pair {plan cells kind pair} {
    variable nets
    set row [dict get $plan row]
    set x0 [dict get $plan start $kind]
    set pitch [dict get $plan kinds $kind pitch]
    set w [dict get $plan kinds $kind w]
    set end [expr {$x0 + [dict get $plan length $kind]}]
    set source [expr {$kind eq "nfet" ? "TAIL" : "VDD"}]
    lassign [expr {[dict get $pair swap] ? {B A} : {A B}}] on_pad jogged
    set tracks {}

    foreach side {lower upper} flipped {0 1} {
        set y [dict get $pair $side]
        lassign [quad_plan::tracks $w] drain_a source_y drain_b
        set track_y [dict create TANKP [expr {$y + $drain_a}] $source [expr {$y + $source_y}] TANKN [expr {$y + $drain_b}]]
        set pad [dict get $pair [expr {$flipped ? "pad_b" : "pad_a"}]]
        set middle [dict get $pair middle]

        for {set index 0} {$index < $row + 2} {incr index} {
            set x [expr {$x0 + $index * $pitch}]
            if {$index == 0 || $index == $row + 1} {
                tile::place [dict get $cells dummy] $x $y 0 $flipped
                continue
            }
            lassign [quad_plan::device [expr {$index - 1}] $flipped] device mirrored
            set parts [tile::place [dict get $cells unit] $x $y $mirrored $flipped]

            # source and drain down to their tracks
            tile::via1 [dict get $parts s] [dict get $track_y $source]
            tile::via1 [dict get $parts d] [dict get $track_y [dict get $nets $device drain]]

            # one device's gate takes the track on its own pad, the other's jogs into the gap on its right to the middle track
            lassign [dict get $parts g1] gx1 gy1 gx2 gy2
            set centre [expr {($gx1 + $gx2) / 2}]
            if {$device eq $on_pad} {
                tile::via1 [list [expr {$centre - 130}] 0 [expr {$centre + 130}] 0] $pad
            } else {
                set jog [leaf::grid [expr {$x + $pitch - $quad_plan::gap / 2}]]
                leaf::rect metal1 $centre $gy1 [expr {$jog + 130}] $gy2
                leaf::rect metal1 [expr {$jog - 130}] [expr {min($gy1, $middle - 160)}] \
                    [expr {$jog + 130}] [expr {max($gy2, $middle + 160)}]
                tile::cut via1 $jog $middle 260 260
            }
        }

        # the row's tracks
        dict for {net track} $track_y {
            dict lappend tracks $net $track
        }
        dict lappend tracks [dict get $nets $on_pad gate] $pad
    }
    dict lappend tracks [dict get $nets $jogged gate] [dict get $pair middle]
    set half [expr {$quad_plan::track / 2}]
    dict for {net ys} $tracks {
        foreach y $ys {
            leaf::rect metal2 $x0 [expr {$y - $half}] $end [expr {$y + $half}]
        }
    }
    return $tracks
}

# Draw sro_core_quad from the engine's sizes
proc tile::quad {name sizes} {
    set plan [quad_plan::plan [dict get $sizes nfet] [dict get $sizes pfet]]
    set cells [dict create]
    foreach kind {nfet pfet} {
        dict set cells $kind [tile::fingers $name $kind [dict get $plan kinds $kind w] [dict get $plan kinds $kind l]]
    }
    lassign [dict get $plan ring] rx1 ry1 rx2 ry2
    set ring_w $rx1
    set inner_x [expr {$rx2 - $rx1}]
    set inner_y [expr {$ry2 - $ry1}]
    set ring [guard_ring::cells ${name}_ring [expr {$ring_w / 1000.0}] [expr {$inner_x / 1000.0}] [expr {$inner_y / 1000.0}]]

    leaf::begin $name
    guard_ring::pieces $ring $ring_w $inner_x $inner_y 0 0

    # rows, and their tracks by net
    set tracks [dict create]
    foreach pair [dict get $plan rows] {
        set kind [dict get $pair kind]
        dict for {net ys} [tile::pair $plan [dict get $cells $kind] $kind $pair] {
            dict lappend tracks $kind,$net {*}$ys
        }
    }

    # tap strips, the p taps joined to the ring
    foreach strip [dict get $plan strips] {
        lassign $strip type bottom
        set kind [expr {$type eq "psub" ? "nfet" : "pfet"}]
        set x1 [dict get $plan start $kind]
        set x2 [expr {$x1 + [dict get $plan length $kind]}]
        lassign [leaf::tap $type $x1 $x2 [expr {$bottom + $quad_plan::tap}]] sx1 sy1 sx2 sy2
        if {$type eq "psub"} {
            leaf::rect metal1 [expr {$rx1 - 100}] $sy1 [expr {$sx1 + 100}] $sy2
            leaf::rect metal1 [expr {$sx2 - 100}] $sy1 [expr {$rx2 + 100}] $sy2
        }
    }
    foreach well [dict get $plan wells] {
        leaf::rect nwell {*}$well
    }

    # the tail and supply straps' pieces, one over each span of rows
    set pieces {}
    foreach span [dict get $plan spans] {
        lassign $span kind bottom top
        set net [expr {$kind eq "nfet" ? "TAIL" : "VDD"}]
        set ys [lsort -integer [lmap y [dict get $tracks $kind,$net] {
            expr {$y >= $bottom && $y <= $top ? $y : [continue]}
        }]]
        lappend pieces [list $net [expr {[lindex $ys 0] - 185}] [expr {[lindex $ys end] + 185}] $ys]
    }

    # straps on metal3, each joined to its net's tracks by via2
    lassign [dict get $plan buses TANKN] - - - tankn_top
    lassign [dict get $plan buses TANKP] - tankp_bottom
    set lowest [dict get $plan lowest]
    set highest [dict get $plan highest]
    set vias {}
    foreach strap [dict get $plan straps] {
        lassign $strap net x1 x2
        set centre [leaf::grid [expr {($x1 + $x2) / 2}]]
        set span [expr {$x2 - $x1 - 100}]
        switch -- $net {
            TANKP {
                leaf::rect metal3 $x1 $lowest $x2 $tankp_bottom
                set joins [concat [dict get $tracks nfet,TANKP] [dict get $tracks pfet,TANKP]]
            }
            TANKN {
                leaf::rect metal3 $x1 $tankn_top $x2 $highest
                set joins [concat [dict get $tracks nfet,TANKN] [dict get $tracks pfet,TANKN]]
            }
            SUPPLY {
                set joins {}
                foreach piece $pieces {
                    lassign $piece name y1 y2 ys
                    leaf::rect metal3 $x1 $y1 $x2 $y2
                    lappend joins {*}$ys
                    dict lappend vias $name [list $x1 $y1 $x2 $y2]
                }
            }
        }
        foreach y $joins {
            tile::cut via2 $centre $y $span 280
        }
    }

    # tail plates on metal4 joined by side bars around the supply plate, 0.4 um away (met4.5b), via3 onto the straps
    lassign [dict get $plan buses TANKN] bx1 - bx2
    set supply [lsearch -inline -index 0 $pieces VDD]
    lassign $supply - vy1 vy2
    leaf::rect metal4 $bx1 [lindex $pieces 0 1] $bx2 [lindex $pieces end 2]
    ::magic::box values {*}[lmap value [list [expr {$bx1 + 1000}] [expr {$vy1 - 400}] [expr {$bx2 - 1000}] [expr {$vy2 + 400}]] {
        expr {$value / 5}
    }]
    ::magic::erase metal4
    dict for {name boxes} $vias {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            tile::cut via3 [leaf::grid [expr {($x1 + $x2) / 2}]] [leaf::grid [expr {($y1 + $y2) / 2}]] \
                [expr {$x2 - $x1 - 60}] [expr {$y2 - $y1 - 200}]
        }
    }
    set plates [dict create TAIL [list $bx1 [lindex $pieces 0 1] $bx2 [lindex $pieces 0 2]] \
        VDD [list [expr {$bx1 + 1400}] $vy1 [expr {$bx2 - 1400}] $vy2]]

    # ports
    leaf::pin TANKP metal3 1 signal {*}[dict get $plan buses TANKP]
    leaf::pin TANKN metal3 2 signal {*}[dict get $plan buses TANKN]
    leaf::pin TAIL metal4 3 signal {*}[dict get $plates TAIL]
    leaf::pin VDD metal4 4 power {*}[dict get $plates VDD]
    leaf::pin VSS metal1 5 ground 0 0 $ring_w $ring_w
    return $plan
}

# Draw every sub-cell into out
proc tile::main {} {
    variable defaults
    set words {}
    set found 0
    foreach word $::argv {
        if {$found} {
            lappend words $word
        } elseif {[file normalize $word] eq [file normalize $tile::script]} {
            set found 1
        }
    }
    if {[catch {
        set out build/mag
        set options $defaults
        foreach {key value} $words {
            switch -- $key {
                -out { set out $value }
                -sizes { dict set options sizes $value }
                -kit { dict set options kit $value }
                default { error "tile: unknown option '$key', known are -out -sizes -kit" }
            }
        }
        leaf::kit tile [dict get $options kit]
        set sizes [tile::read_quad [dict get $options sizes]]
        set plan [tile::quad sro_core_quad $sizes]
        leaf::save sro_core_quad $out
        puts "tile: wrote [file join $out sro_core_quad.mag], [format %.1f [quad_plan::area $plan]] um2"
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}

set tile::script [info script]
tile::main
