# Quad on the tank, characterised in ngspice

namespace eval quad {
    variable here [file dirname [file normalize [info script]]]
    variable frequency 403.5e6
    variable temps {-40 27 125}
    variable pfet_width 4
    variable pfet_length 0.35
    variable nfet_width 2
    variable nfet_lengths {0.15 0.3 0.5}
    variable ratios {1 2 4 8}
    variable choke 1.0
    variable per_decade 10
    variable lowest 3e-8
    variable highest 2e-4
    variable settle_currents {0.2e-6 1.5e-6 15e-6}
    variable settle_time 40e-9
    variable settle_band 0.01
    variable unit_current 2e-6
    variable edge 2e-9
    variable rise 0.1e-9
}
source [file join $quad::here kit.tcl]

# List the quad types as {name nfet_length ratio}
proc quad::types {} {
    variable nfet_lengths
    variable ratios
    set found {}
    set serial 0
    foreach length $nfet_lengths {
        foreach ratio $ratios {
            lappend found [list q[incr serial] $length $ratio]
        }
    }
    return $found
}

# List the tail currents of one pfet finger, log spaced
proc quad::currents {} {
    variable per_decade
    variable lowest
    variable highest
    set currents {}
    set first [expr {round(log10($lowest) * $per_decade)}]
    set last [expr {round(log10($highest) * $per_decade)}]
    for {set step $first} {$step <= $last} {incr step} {
        lappend currents [format %.4g [expr {10 ** ($step / double($per_decade))}]]
    }
    return $currents
}

# Write the deck that sweeps every quad type over temperature and tail current
proc quad::deck {corner currents} {
    variable frequency
    variable temps
    variable pfet_width
    variable pfet_length
    variable nfet_width
    variable choke

    set lines [list "* quad on an ideal tail at [dict get $corner name]"]
    lappend lines {*}[kit::models $corner] ".temp 27" "" "Vdd vdd 0 [dict get $corner vdd]"
    foreach type [types] {
        lassign $type name length ratio
        set fingers [expr {round($ratio * $pfet_width / $nfet_width)}]
        lappend lines "" "* $name: nfet l $length, nfet over pfet width $ratio"
        lappend lines "XP1$name p$name n$name vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$pfet_width l=$pfet_length"
        lappend lines "XP2$name n$name p$name vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$pfet_width l=$pfet_length"
        lappend lines "XN1$name p$name n$name t$name 0 sky130_fd_pr__nfet_01v8_lvt w=$nfet_width l=$length m=$fingers"
        lappend lines "XN2$name n$name p$name t$name 0 sky130_fd_pr__nfet_01v8_lvt w=$nfet_width l=$length m=$fingers"
        lappend lines "Itail$name t$name 0 dc [lindex $currents 0]"
        lappend lines "Iin$name n$name p$name dc 0 ac 1"

        # Short the tank at DC only, so each pfet sits at VSD = VSG
        lappend lines "L$name p$name n$name $choke"
    }
    lappend lines "" ".control" "set noaskquit"
    set names [lmap type [types] {lindex $type 0}]
    lappend lines "foreach celsius $temps" "  option temp = \$celsius" "  foreach current $currents"
    foreach name $names {
        lappend lines "    alter itail$name dc = \$current"
    }
    lappend lines "    op"
    set fields {}
    foreach name $names {
        lappend lines "    let t_$name = v(t$name)" "    let m_$name = v(p$name)"
        lappend fields "\$&t_$name \$&m_$name"
    }
    lappend lines "    echo \"op \$celsius \$current [join $fields]\""
    lappend lines "    ac lin 1 $frequency $frequency"
    set fields {}
    foreach name $names {
        lappend lines "    let y_$name = 1/(v(p$name)-v(n$name))"
        lappend lines "    let g_$name = -real(y_$name)"
        lappend lines "    let c_$name = (imag(y_$name) + 1/(2*pi*frequency*$choke))/(2*pi*frequency)"
        lappend fields "\$&g_$name \$&c_$name"
    }
    lappend lines "    echo \"ac \$celsius \$current [join $fields]\""
    foreach name $names {
        lappend lines "    noise v(p$name,n$name) iin$name lin 1 $frequency $frequency"
        lappend lines "    let s_$name = inoise_spectrum^2"
        lappend lines "    echo \"noise \$celsius \$current $name \$&s_$name\""
    }
    lappend lines "    destroy all" "  end" "  echo \"swept \$celsius\"" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read one corner's log into curves keyed by temperature and quad type
proc quad::read_log {currents text} {
    variable temps
    set names [lmap type [types] {lindex $type 0}]
    set count [llength $names]
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {op ac noise}} {
            continue
        }
        lassign $words kind temp current
        if {$kind eq "noise"} {
            lassign [lrange $words 3 end] name value
            set values [list $value]
            set keys [list [list $name noise]]
        } else {
            set values [lrange $words 3 end]
            set keys {}
            foreach name $names {
                lappend keys {*}[expr {$kind eq "op" ? [list "$name tail" "$name cm"] : [list "$name g" "$name c"]}]
            }
        }
        if {[llength $values] != [llength $keys]} {
            error "cannot read the quad log line '$line'"
        }
        foreach key $keys value $values {
            if {![string is double -strict $value]} {
                error "cannot read '$value' in the quad log line '$line'"
            }
            dict set rows $temp $current {*}$key $value
        }
    }

    # Build each curve in current order, refusing any gap
    set curves {}
    foreach temp $temps {
        foreach name $names {
            foreach quantity {tail cm g c noise} {
                set curve {}
                foreach current $currents {
                    if {![dict exists $rows $temp $current $name $quantity]} {
                        error "the quad log has no $quantity of $name at $temp C and $current A"
                    }
                    lappend curve [dict get $rows $temp $current $name $quantity]
                }
                dict set curves $temp $name $quantity $curve
            }
        }
    }
    return $curves
}

# Read one corner's settling log into times and levels keyed by temperature and quad type
proc quad::read_settle {currents text} {
    variable temps
    set rows {}
    foreach line [split $text \n] {
        if {![string match "settle *" $line]} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 6} {
            error "cannot read the settling log line '$line'"
        }
        lassign $words kind temp current name level time
        foreach value [list $level $time] {
            if {![string is double -strict $value]} {
                error "cannot read '$value' in the settling log line '$line'"
            }
        }
        dict set rows $temp $current $name [list $level $time]
    }
    set found {}
    foreach temp $temps {
        foreach type [types] {
            set name [lindex $type 0]
            set levels {}
            set times {}
            foreach current $currents {
                if {![dict exists $rows $temp $current $name]} {
                    error "the settling log has no $name at $temp C and $current A"
                }
                lassign [dict get $rows $temp $current $name] level time
                lappend levels $level
                lappend times $time
            }
            dict set found $temp $name [dict create level $levels time $times]
        }
    }
    return $found
}

# Characterise the quad at every corner, reusing a run whose deck is unchanged
proc quad::characterise {folder corners {limit 5}} {
    variable settle_currents
    set currents [currents]
    set runs {}
    set found {}
    set readers [list quad [list read_log $currents] settle [list read_settle $settle_currents]]
    dict for {name corner} $corners {
        set run [file join $folder $name]
        file mkdir $run
        foreach {kind deck} [list quad [deck $corner $currents] settle [settle_deck $corner $settle_currents]] {
            set path [file join $run $kind.sp]
            set log [file join $run $kind.log]
            set reader [dict get $readers $kind]
            if {[file exists $path] && [file exists $log] && [kit::read_file $path "quad deck"] eq $deck
                    && [llength [kit::log_errors [kit::read_file $log "quad log"]]] == 0
                    && ![catch {{*}$reader [kit::read_file $log "quad log"]} result]} {
                dict set found $kind $name $result
                continue
            }
            file delete $log
            kit::write_file $path $deck
            dict set runs "$name $kind" [list $run $kind.sp]
        }
    }
    if {[dict size $runs] == 0} {
        puts "  quad: every corner kept from the last run"
    } else {
        set start [clock milliseconds]
        puts "  quad: simulating [join [dict keys $runs] {, }], $limit at a time"
        set logs [kit::ngspice_all $runs $limit]
        dict for {key text} $logs {
            lassign $key name kind
            dict set found $kind $name [{*}[dict get $readers $kind] $text]
        }
        puts "  quad: simulated in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    }
    return [dict create currents $currents curves [dict get $found quad] \
        settle_currents $settle_currents settle [dict get $found settle]]
}

# Common-mode fall at QUENCH rise

# Write the deck that releases every quad type from VDD onto a mirror-unit tail
#
# Before QUENCH rises the tank is tied to VDD and the tail's enable switch is
# open, so the tail node floats up as it does in the off-time. Each quad type
# runs once at each current, on as many mirror units as that current takes.
proc quad::settle_deck {corner currents} {
    variable temps
    variable pfet_width
    variable pfet_length
    variable nfet_width
    variable settle_time
    variable settle_band
    variable edge
    variable rise
    variable unit_current

    # The least switch holds the tank at VDD, and the engine adds the real switches' charge
    set switch_width 0.42
    set vdd [dict get $corner vdd]
    set lines [list "* quad released from VDD at [dict get $corner name]"]
    lappend lines {*}[kit::models $corner] ".temp 27" "" "Vdd vdd 0 $vdd"
    lappend lines "Vq q 0 pulse(0 $vdd $edge $rise $rise 1 2)" "Von on 0 $vdd"
    lappend lines {*}[split [mirror_lines] \n] "Iref vdd g $unit_current" "Xref g on g 0 0 mirror_unit"
    set names {}
    foreach type [types] {
        lassign $type name length ratio
        set fingers [expr {round($ratio * $pfet_width / $nfet_width)}]
        foreach current $currents {
            set copy ${name}_[lsearch $currents $current]
            lappend names [list $copy $name $current]
            lappend lines "" "* $name at $current A"
            lappend lines "XP1$copy p$copy n$copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$pfet_width l=$pfet_length"
            lappend lines "XP2$copy n$copy p$copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$pfet_width l=$pfet_length"
            lappend lines "XN1$copy p$copy n$copy t$copy 0 sky130_fd_pr__nfet_01v8_lvt w=$nfet_width l=$length m=$fingers"
            lappend lines "XN2$copy n$copy p$copy t$copy 0 sky130_fd_pr__nfet_01v8_lvt w=$nfet_width l=$length m=$fingers"
            lappend lines "Xtail$copy t$copy q g 0 0 mirror_unit m=[expr {$current / $unit_current}]"
            lappend lines "XSP$copy p$copy q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$switch_width l=$pfet_length"
            lappend lines "XSN$copy n$copy q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$switch_width l=$pfet_length"

            # Short the differential mode, which the tank does at DC, or the pair latches
            lappend lines "R$copy p$copy n$copy 1"
        }
    }
    lappend lines "" ".control" "set noaskquit"
    lappend lines "foreach celsius $temps" "  option temp = \$celsius" "  tran 40p $settle_time 0 40p"
    foreach entry $names {
        lassign $entry copy name current
        lappend lines "  let cm_$copy = (v(p$copy) + v(n$copy)) / 2"
        lappend lines "  meas tran final_$copy avg cm_$copy from=[expr {0.9 * $settle_time}] to=$settle_time"
        lappend lines "  let band_$copy = final_$copy + $settle_band"
        lappend lines "  let cross_$copy = $settle_time"
        lappend lines "  meas tran cross_$copy when cm_$copy=\$&band_$copy fall=1"
        lappend lines "  echo \"settle \$celsius $current $name \$&final_$copy \$&cross_$copy\""
    }
    lappend lines "  destroy all" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Return the mirror unit's subcircuit lines, read from its schematic
proc quad::mirror_lines {} {
    variable here
    set path [file join [file dirname $here] layout cells mirror_unit.spice]
    set text [kit::read_file $path "mirror unit schematic"]
    if {![regexp {\.subckt mirror_unit D EN G S B\n.*?\.ends} $text found]} {
        error "$path holds no mirror_unit subcircuit with ports D EN G S B"
    }
    return $found
}
