#!/usr/bin/env tclsh
# Netlist writer of sro_core

namespace eval netlist {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cells [file join $root layout cells]
    variable nfet sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8_lvt
    variable ports {VDD VSS TANKP TANKN QUENCH REGEN PD CODE[3] CODE[2] CODE[1] CODE[0] TRIM[3] TRIM[2] TRIM[1] TRIM[0]}

    # Logic in stacks of two and at least 0.5 um long, because a lone lvt device leaks several uA at
    # 125 C on the fast corners. The QON driver is wider for the quench-off and tail switches' gates.
    variable logic {nfet_w 0.42 nfet_l 0.5 pfet_w 0.42 pfet_l 0.35 drive_nfet_w 1 drive_pfet_w 2}

    # tail switch, as nfet fingers of the quad's width at the least length
    variable tail_switch {w 2 l 0.15 fingers 32}
}
source [file join $netlist::here kit.tcl]
source [file join $netlist::here bias.tcl]
source [file join [file dirname $netlist::here] layout quad_plan.tcl]

# Read the sizes file into a dict, refusing anything but key and value lines
proc netlist::read_sizes {path} {
    set text [kit::read_file $path "sizes file"]
    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "$path line $number: cannot read '[string range $line 0 60]'"
        }
        dict set sizes {*}$line
    }
    foreach {group keys} {
        {} {l q f0}
        quad {pfet_fingers pfet_w pfet_l nfet_fingers nfet_w nfet_l}
        mirror {w l switch_w switch_l base lsb regen reference}
        bank {side switch}
        switches {short side}
    } {
        foreach key $keys {
            set where [concat $group $key]
            if {[catch {dict get $sizes {*}$where} value]} {
                error "$path has no [join $where .]"
            }
            kit::number "[join $where .] in $path" $value 1e-15 1e12
        }
    }
    foreach key {groups layers count side} {
        if {[catch {dict get $sizes bank fixed_groups $key} value]} {
            error "$path has no bank.fixed_groups.$key"
        }
        kit::number "bank.fixed_groups.$key in $path" $value 1e-3 1e3
    }
    if {[dict get $sizes bank fixed_groups layers] ni {1 2}} {
        error "$path: the fixed array stacks [dict get $sizes bank fixed_groups layers] MIM layers, not 1 or 2"
    }
    foreach key {quad.pfet_fingers quad.nfet_fingers mirror.base mirror.lsb mirror.regen mirror.reference bank.fixed_groups.count} {
        set value [dict get $sizes {*}[split $key .]]
        if {![string is integer -strict $value] || $value < 1} {
            error "$key in $path is '$value', not a whole count of at least 1"
        }
    }
    if {![dict exists $sizes bias]} {
        error "$path has no bias sizes"
    }
    bias::check_sizes [dict get $sizes bias]
    foreach key {predictions cycle} {
        if {![dict exists $sizes $key] || ![string is list [dict get $sizes $key]]} {
            error "$path has no $key"
        }
    }
    return $sizes
}

# Return a leaf cell's schematic as a subcircuit of other sizes and another name
#
# Changes map an instance to the parameters that it takes from the sizes. Every
# instance and parameter named must be in the leaf, so that a redrawn leaf with
# renamed devices is refused rather than written at its defaults.
proc netlist::leaf {cell name changes} {
    variable cells
    set path [file join $cells $cell.spice]
    set text [kit::read_file $path "leaf schematic of $cell"]
    set lines {}
    set seen {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match -nocase ".subckt $cell *" $line]} {
            lappend lines ".subckt $name [lrange $words 2 end]"
            set inside 1
            continue
        }
        if {!$inside || $words eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string match -nocase ".ends*" $line]} {
            lappend lines ".ends $name"
            set inside 2
            break
        }
        set instance [lindex $words 0]

        # ngspice passes an instance multiplier down only into devices that carry m themselves
        if {[lsearch -glob $words m=*] < 0} {
            lappend words m=1
        }
        if {[dict exists $changes $instance]} {
            dict for {key value} [dict get $changes $instance] {
                set index [lsearch -glob $words $key=*]
                if {$index < 0} {
                    error "$path: $instance has no $key"
                }
                lset words $index $key=[kit::key $value]
            }
            lappend seen $instance
        }
        lappend lines [join $words]
    }
    if {$inside != 2} {
        error "$path holds no whole subcircuit $cell"
    }
    foreach instance [dict keys $changes] {
        if {$instance ni $seen} {
            error "$path has no instance $instance"
        }
    }
    return [join $lines \n]
}

# Return the lvt gates: an inverter and a NAND with every pull-up and pull-down path a stack of two
proc netlist::gates {} {
    variable nfet
    variable pfet
    variable logic
    dict with logic {}
    set lines {}
    foreach {name nw pw} [list sro_core_inv $nfet_w $pfet_w sro_core_drive $drive_nfet_w $drive_pfet_w] {
        lappend lines ".subckt $name A Y VDD VSS" \
            "XP1 P A VDD VDD $pfet w=$pw l=$pfet_l" \
            "XP2 Y A P VDD $pfet w=$pw l=$pfet_l" \
            "XN1 Y A N VSS $nfet w=$nw l=$nfet_l" \
            "XN2 N A VSS VSS $nfet w=$nw l=$nfet_l" \
            ".ends $name" ""
    }
    lappend lines ".subckt sro_core_nand A B Y VDD VSS" \
        "XPA1 PA A VDD VDD $pfet w=$pfet_w l=$pfet_l" \
        "XPA2 Y A PA VDD $pfet w=$pfet_w l=$pfet_l" \
        "XPB1 PB B VDD VDD $pfet w=$pfet_w l=$pfet_l" \
        "XPB2 Y B PB VDD $pfet w=$pfet_w l=$pfet_l" \
        "XNA Y A N VSS $nfet w=$nfet_w l=$nfet_l" \
        "XNB N B VSS VSS $nfet w=$nfet_w l=$nfet_l" \
        ".ends sro_core_nand"
    return [join $lines \n]
}

# Return the whole netlist text of sro_core
proc netlist::text {sizes source} {
    variable ports
    set quad [dict get $sizes quad]
    set mirror [dict get $sizes mirror]
    set bank [dict get $sizes bank]
    set switches [dict get $sizes switches]
    set fixed [dict get $bank fixed_groups]
    set l [format %.1f [expr {[dict get $sizes l] * 1e9}]]

    set lines [list "* Generated by sizing/netlist.tcl from $source (make netlist): sro_core at $l nH" \
        "* Edit the engine or the leaf schematics, not this file." ""]

    # leaf cells at the engine's sizes
    set pfet_w [dict get $quad pfet_w]
    set pfet_l [dict get $quad pfet_l]
    lappend lines [leaf nfet_finger sro_core_nfet_finger [dict create XM1 [dict create w [dict get $quad nfet_w] l [dict get $quad nfet_l]]]] ""
    lappend lines [leaf pfet_finger sro_core_pfet_finger [dict create XM1 [dict create w $pfet_w l $pfet_l]]] ""
    lappend lines [leaf mirror_unit sro_core_mirror_unit [dict create \
        XM1 [dict create w [dict get $mirror w] l [dict get $mirror l]] \
        XM2 [dict create w [dict get $mirror switch_w] l [dict get $mirror switch_l]]]] ""
    lappend lines [leaf mim_unit sro_core_mim_unit [dict create \
        XC1 [dict create w [dict get $bank side] l [dict get $bank side]] \
        XC2 [dict create w [dict get $bank side] l [dict get $bank side]] \
        XM1 [dict create w [dict get $bank switch]]]] ""
    lappend lines [gates] "" [bias::subckt [dict get $sizes bias] sro_core_bias] ""

    # quad as the tiler draws it, with one dummy finger at each row end
    set pfets [dict get $quad pfet_fingers]
    set nfets [dict get $quad nfet_fingers]
    set plan [quad_plan::plan [dict create fingers $nfets w [dict get $quad nfet_w] l [dict get $quad nfet_l]] \
        [dict create fingers $pfets w $pfet_w l $pfet_l]]
    lappend lines ".subckt sro_core_quad TANKP TANKN TAIL VDD VSS" \
        "XQP1 TANKP TANKN VDD VDD sro_core_pfet_finger m=$pfets" \
        "XQP2 TANKN TANKP VDD VDD sro_core_pfet_finger m=$pfets" \
        "XQN1 TANKP TANKN TAIL VSS sro_core_nfet_finger m=$nfets" \
        "XQN2 TANKN TANKP TAIL VSS sro_core_nfet_finger m=$nfets" \
        "XQPD VDD VDD VDD VDD sro_core_pfet_finger m=[dict get $plan dummies pfet]" \
        "XQND VSS VSS VSS VSS sro_core_nfet_finger m=[dict get $plan dummies nfet]" \
        ".ends sro_core_quad" ""

    lappend lines ".subckt sro_core [join $ports]"
    lappend lines "* -Gm quad" "XQUAD TANKP TANKN TAIL VDD VSS sro_core_quad"

    # mirror array on the reference's gate, its legs joined at LEGS and switched onto the tail by QON
    variable tail_switch
    lappend lines "* mirror array" \
        "XBIAS VDD VSS PD GATE sro_core_bias" \
        "XMREF GATE VDD GATE VSS VSS sro_core_mirror_unit m=[dict get $mirror reference]" \
        "XMSA LEGS VDD GATE VSS VSS sro_core_mirror_unit m=[dict get $mirror base]"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "XMT$bit LEGS TRIM\[$bit\] GATE VSS VSS sro_core_mirror_unit m=[expr {[dict get $mirror lsb] << $bit}]"
    }
    lappend lines "XMSR LEGS REGEN GATE VSS VSS sro_core_mirror_unit m=[dict get $mirror regen]" \
        "XTS TAIL QON LEGS VSS $netlist::nfet w=[dict get $tail_switch w] l=[dict get $tail_switch l] m=[dict get $tail_switch fingers]"

    # quench-off short and side switches, on while QON is low
    set finger $pfet_w
    lappend lines "* quench-off switches" \
        "XSS TANKP QON TANKN VDD sro_core_pfet_finger m=[fingers [dict get $switches short] $finger]" \
        "XSP TANKP QON VDD VDD sro_core_pfet_finger m=[fingers [dict get $switches side] $finger]" \
        "XSN TANKN QON VDD VDD sro_core_pfet_finger m=[fingers [dict get $switches side] $finger]"

    # bank of 2^k units a bit, each bit's holds gated off while QUENCH is low
    lappend lines "* capacitor bank"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "XB$bit TANKP TANKN CODE\[$bit\] HOLD$bit VDD VSS sro_core_mim_unit m=[expr {1 << $bit}]"
    }

    # fixed array in mirrored halves, each pin on the metal3 plate of one half
    set count [dict get $fixed count]
    set side [kit::key [format %.2f [dict get $fixed side]]]
    set size "w=$side l=$side m=$count"
    lappend lines "* fixed array" \
        "XF1 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 $size" \
        "XF3 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 $size"
    if {[dict get $fixed layers] == 2} {
        lappend lines \
            "XF2 TANKP TANKN sky130_fd_pr__cap_mim_m3_2 $size" \
            "XF4 TANKN TANKP sky130_fd_pr__cap_mim_m3_2 $size"
    }

    # QON is QUENCH high with PD low; each bit's HOLD passes CODE through a transmission gate while QON is
    # high and is pulled low otherwise, its pfet side a stack of two against the leakage with QON low
    variable logic
    dict with logic {}
    lappend lines "* enables" \
        "XIPD PD PDB VDD VSS sro_core_inv" \
        "XNQ QUENCH PDB QONB VDD VSS sro_core_nand" \
        "XIQ QONB QON VDD VSS sro_core_drive"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "XHN$bit CODE\[$bit\] QON HOLD$bit VSS $netlist::nfet w=$nfet_w l=$nfet_l" \
            "XHP${bit}_1 CODE\[$bit\] QONB HP$bit VDD $netlist::pfet w=$pfet_w l=$pfet_l" \
            "XHP${bit}_2 HP$bit QONB HOLD$bit VDD $netlist::pfet w=$pfet_w l=$pfet_l" \
            "XHD$bit HOLD$bit QONB VSS VSS $netlist::nfet w=$nfet_w l=$nfet_l"
    }
    lappend lines ".ends sro_core"
    return [join $lines \n]\n
}

# Return the whole fingers of a pfet width
proc netlist::fingers {width finger} {
    set count [expr {$width / double($finger)}]
    if {abs($count - round($count)) > 1e-6 || round($count) < 1} {
        error "a pfet of $width um is not a whole number of $finger um fingers"
    }
    return [expr {round($count)}]
}

# Return the tank and the engine's predictions that the benches start from, one line a point
#
# Each point gives the kept TRIM code, the code whose SA-state resonance and the
# code whose free-running frequency lie closest to f0, those two frequencies and
# the release time.
proc netlist::points {sizes source} {
    set f0 [dict get $sizes f0]
    set lines [list "# Generated by sizing/netlist.tcl from $source (make netlist): the tank and the engine's predictions per point" \
        [list tank [dict create l [dict get $sizes l] q [dict get $sizes q] f0 $f0]] \
        [list cycle [dict get $sizes cycle]]]
    foreach prediction [dict get $sizes predictions] {
        foreach key {corner temp code bank_code sa_freq free release} {
            if {![dict exists $prediction $key]} {
                error "a prediction has no $key"
            }
        }
        set sa_code [dict get $prediction bank_code]
        set free [dict get $prediction free]
        set free_code 0
        for {set code 0} {$code < [llength $free]} {incr code} {
            if {abs([lindex $free $code] - $f0) < abs([lindex $free $free_code] - $f0)} {
                set free_code $code
            }
        }
        lappend lines [list point [dict get $prediction corner] [dict get $prediction temp] [dict create \
            trim [dict get $prediction code] sa_code $sa_code free_code $free_code \
            f_sa [format %.7g [lindex [dict get $prediction sa_freq] $sa_code]] \
            f_free [format %.7g [lindex $free $free_code]] release [format %.5g [dict get $prediction release]]]]
    }
    return [join $lines \n]\n
}

# Count the kit devices of a subcircuit through its hierarchy, a merged instance once
proc netlist::devices {text {cell sro_core}} {
    set bodies {}
    set inside ""
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            set inside [lindex $words 1]
            dict set bodies $inside {}
        } elseif {[string match -nocase .ends* [lindex $words 0]]} {
            set inside ""
        } elseif {$inside ne "" && [string match -nocase X* [lindex $words 0]]} {
            set model [lindex [lsearch -inline -all -not -glob $words *=*] end]
            dict lappend bodies $inside $model
        }
    }
    if {![dict exists $bodies $cell]} {
        error "the netlist holds no subcircuit $cell"
    }
    set count 0
    foreach model [dict get $bodies $cell] {
        if {[string match sky130_fd_pr__* $model]} {
            incr count
        } elseif {[dict exists $bodies $model]} {
            incr count [devices $text $model]
        } else {
            error "$cell instantiates $model, which is neither a kit device nor a subcircuit of the netlist"
        }
    }
    return $count
}

# Write the netlist and the points file from a sizes file
proc netlist::main {arguments} {
    variable root
    set options [kit::options [dict create -sizes [file join $root build sizing sro.dict] \
        -out [file join $root build netlist]] $arguments]
    set path [dict get $options -sizes]
    set sizes [read_sizes $path]
    set source [expr {[string match $root/* [file normalize $path]] ? [string range [file normalize $path] [string length $root/] end] : $path}]

    # build both texts before writing either, so that a refusal leaves nothing
    set netlist [text $sizes $source]
    set points [points $sizes $source]
    set count [devices $netlist]
    set out [dict get $options -out]
    kit::write_file [file join $out sro_core.spice] $netlist
    kit::write_file [file join $out sro_core.points] $points
    puts "netlist: wrote [file join $out sro_core.spice] and sro_core.points, $count devices after merging"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netlist::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
