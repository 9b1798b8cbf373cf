# Matching bench of the extracted -Gm quad

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval quad {
    variable corner tt
    variable temp 27
    variable ports {TANKP TANKN TAIL VDD VSS}
    variable pins {TANKP TANKN}
    variable others {VSS VDD TAIL}

    # differential step each side of zero, in V
    variable step 1e-3

    # largest deviation of the extracted Gnet from the schematic's, in per cent
    variable limit_pct 3.0
}

# Return the net that a node of the extracted netlist belongs to
proc quad::net {node} {
    if {[regexp {^(.+?)__} $node -> net]} {
        return [string toupper $net]
    }
    return [string toupper $node]
}

# Return a SPICE value as a number, refusing anything but a number and a scale suffix
proc quad::value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "$what '$text' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    return [kit::number $what [expr {$number * $scale}] -1e30 1e30]
}

# Read the C lines of an extracted sro_core_quad and return the capacitance between each pair of nets
#
# The result maps a sorted pair of nets to its sum in F and its count of C
# lines. A capacitor within one net joins nothing and is left out. Every line
# must be a comment, the subcircuit's own lines, or an X, R or C element.
proc quad::caps {path} {
    variable ports
    set text [kit::read_file $path "extracted netlist"]

    # Join continuation lines to their element
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set state before
    set pairs [dict create]
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set where "$path line $number"
        if {![string is list $line]} {
            error "$where: cannot parse '[string range $line 0 60]'"
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt"} {
            if {$state ne "before"} {
                error "$where: a second subcircuit"
            }
            if {[lindex $line 1] ne "sro_core_quad" || [lrange $line 2 end] ne $ports} {
                error "$where: expected '.subckt sro_core_quad $ports', found '[string range $line 0 80]'"
            }
            set state inside
            continue
        }
        if {$keyword eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: .ends outside the subcircuit"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            error "$where: a line outside the subcircuit, '[string range $line 0 60]'"
        }
        switch -- [string toupper [string index $line 0]] {
            X {
                if {[llength $line] < 3} {
                    error "$where: cannot parse the device '$line'"
                }
            }
            R {
                if {[llength $line] != 4} {
                    error "$where: cannot parse the resistor '$line'"
                }
                value [lindex $line 3] "$where: resistance"
            }
            C {
                if {[llength $line] != 4} {
                    error "$where: cannot parse the capacitor '$line'"
                }
                lassign $line - first second text
                set farad [value $text "$where: capacitance"]
                if {$farad < 0} {
                    error "$where: negative capacitance $text"
                }
                set pair [lsort [list [net $first] [net $second]]]
                if {[lindex $pair 0] eq [lindex $pair 1]} {
                    continue
                }
                if {![dict exists $pairs $pair]} {
                    dict set pairs $pair {sum 0.0 count 0}
                }
                dict set pairs $pair sum [expr {[dict get $pairs $pair sum] + $farad}]
                dict set pairs $pair count [expr {[dict get $pairs $pair count] + 1}]
            }
            default {
                error "$where: cannot parse '[string range $line 0 60]'"
            }
        }
    }
    if {$state eq "before"} {
        error "$path holds no subcircuit sro_core_quad"
    }
    if {$state eq "inside"} {
        error "$path: the subcircuit has no .ends"
    }
    return $pairs
}

# Return each pin's capacitance to VSS, VDD and TAIL in F, keyed as TANKP.VSS
#
# A pin without a C line to VSS has not been extracted with its parasitics, so
# it fails. The other two may be zero.
proc quad::pin_caps {pairs} {
    variable pins
    variable others
    set found [dict create]
    foreach pin $pins {
        foreach other $others {
            set pair [lsort [list $pin $other]]
            if {[dict exists $pairs $pair]} {
                dict set found $pin.$other [dict get $pairs $pair sum]
            } elseif {$other eq "VSS"} {
                error "no C line joins $pin to VSS"
            } else {
                dict set found $pin.$other 0.0
            }
        }
    }
    return $found
}

# Return the engine's critical current at a corner and temperature from the sizes file
proc quad::critical {path corner temp} {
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
    if {![dict exists $sizes predictions]} {
        error "$path has no predictions"
    }
    foreach entry [dict get $sizes predictions] {
        if {![string is list $entry] || [llength $entry] % 2 != 0} {
            error "$path: a prediction is not a dict"
        }
        if {[dict exists $entry corner] && [dict exists $entry temp] && [dict exists $entry critical]
                && [dict get $entry corner] eq $corner && [dict get $entry temp] == $temp} {
            return [kit::number "critical current at $corner, $temp C in $path" [dict get $entry critical] 1e-6 1e-2]
        }
    }
    error "$path has no critical current at $corner, $temp C"
}

# Fail unless a netlist defines sro_core_quad on the quad's ports
proc quad::defines {path} {
    variable ports
    set text [kit::read_file $path "netlist"]
    if {![regexp -nocase -line "^\\.subckt\\s+sro_core_quad\\s+(.*)\$" $text -> found]} {
        error "$path defines no subcircuit sro_core_quad"
    }
    if {[string toupper [string trim $found]] ne $ports} {
        error "$path: sro_core_quad has the ports '[string trim $found]', not '$ports'"
    }
}

# Return the circuit lines of the quad on an ideal tail and supply
#
# The pins sit at M + vd/2 and M - vd/2 from a node M that nothing else holds,
# so no common-mode current flows in and the quad sets its own common mode.
# KLU is selected because SPARSE takes minutes on the extracted resistor mesh.
# The two halves are plain sources that the control block steps, because
# controlled halves fed from one swept source did not converge under KLU on the
# extracted quad.
proc quad::circuit {tail vdd} {
    return [list "Xquad tankp tankn tail vdd 0 sro_core_quad" "Vdd vdd 0 dc $vdd" \
        [format "Itail tail 0 dc %.9g" $tail] "Vp tankp mid dc 0 ac 0.5" "Vn mid tankn dc 0 ac 0.5" ".option klu"]
}

# Return the control lines of three operating points at -step, 0 and +step
#
# Vp's current runs out of TANKP, so it rises with vd by Gnet = -dI/dvd, I
# being the current into TANKP.
proc quad::sweep {step data} {
    set lines {".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit"}
    foreach vd [list [expr {-$step}] 0 $step] {
        set half [format %.9g [expr {$vd / 2.0}]]
        lappend lines "alter vp dc=$half" "alter vn dc=$half" "op"
    }
    lappend lines "setplot new" "let vd = vector(3)" "let current = vector(3)" "let cm = vector(3)"
    foreach index {0 1 2} vd [list [expr {-$step}] 0 $step] {
        set plot op[expr {$index + 1}]
        lappend lines [format "let vd\[%d\] = %.9g" $index $vd] "let current\[$index\] = $plot.vp#branch" \
            "let cm\[$index\] = $plot.v(mid)"
    }
    lappend lines "settype voltage vd" "setscale vd" "wrdata $data current cm" "quit" ".endc"
    return $lines
}

# Run the quad of one netlist and return its Gnet in S and its common mode in V
proc quad::gnet {point name tail} {
    variable step
    set data [file join [dict get $point dir] $name.txt]
    file delete $data
    bench::run $point $name [concat [circuit $tail [dict get $point vdd]] [sweep $step [file tail $data]]]
    set columns [kit::read_data $data {current cm} 3]
    lassign [dict get $columns current] minus - plus
    foreach value [dict get $columns current] {
        kit::number "$name current" $value -1 1
    }
    set cm [kit::number "$name common mode" [lindex [dict get $columns cm] 1] 0 [dict get $point vdd]]
    return [dict create gnet [expr {($plus - $minus) / (2 * $step)}] cm $cm]
}

# Return the extracted quad's Gnet over the schematic's, failing past the limit either way
proc quad::compare {schematic extracted limit_pct} {
    kit::number "the schematic quad's Gnet" $schematic -1 1
    kit::number "the extracted quad's Gnet" $extracted -1 1
    if {$schematic <= 0} {
        error [format "the schematic quad's Gnet is %.6g mS, not a negative conductance" [expr {$schematic * 1e3}]]
    }
    set ratio [expr {$extracted / $schematic}]
    set deviation [expr {($ratio - 1) * 100}]
    if {abs($deviation) > $limit_pct} {
        error [format "the extracted quad's Gnet %.6g mS lies %.3f %% %s the schematic's %.6g mS, past the limit of %g %%" \
            [expr {$extracted * 1e3}] [expr {abs($deviation)}] [expr {$deviation > 0 ? "above" : "below"}] \
            [expr {$schematic * 1e3}] $limit_pct]
    }
    return $ratio
}

# Write the header that loads the kit at one corner and temperature, and return its path
proc quad::header {folder corner temp vdd} {
    set corners [kit::corners [file join $bench::root signoff sro.limits.toml]]
    if {![dict exists $corners $corner]} {
        error "signoff/sro.limits.toml has no corner $corner"
    }
    set lines [concat [list "* $corner temp=$temp"] [kit::models [dict get $corners $corner]] \
        [list ".option seed=1" ".temp $temp" ".param vdd=$vdd"]]
    set path [file join $folder header.spice]
    kit::write_file $path [join $lines \n]\n
    return $path
}

# Run the bench and print its figures, failing past the limit
#
# Options: -dir (run folder), -extracted, -netlist and -sizes (the files read).
proc quad::main {arguments} {
    variable corner
    variable temp
    variable limit_pct
    set root $bench::root
    set options [kit::options [dict create -dir [file join $root build quad] \
        -extracted [file join $root build extracted sro_core_quad.spice] \
        -netlist [file join $root netlist sro_core.spice] -sizes [file join $root build sizing sro.dict]] $arguments]
    set folder [file normalize [dict get $options -dir]]
    file mkdir $folder
    set report [file join $folder quad.txt]
    file delete $report

    # Read the inputs
    puts "reading [dict get $options -extracted]"
    set caps [pin_caps [caps [dict get $options -extracted]]]
    defines [dict get $options -netlist]
    set tail [critical [dict get $options -sizes] $corner $temp]
    set vdd [dict get [kit::corners [file join $root signoff sro.limits.toml]] $corner vdd]
    kit::number "vdd of corner $corner" $vdd 0.5 1.95

    # Run the schematic and the extracted quad
    set point [dict create corner $corner temp $temp vdd $vdd dir $folder \
        header [header $folder $corner $temp $vdd] netlist [file normalize [dict get $options -netlist]]]
    puts "running the schematic quad at $corner, $temp C"
    set schematic [gnet $point schematic $tail]
    dict set point netlist [file normalize [dict get $options -extracted]]
    puts "running the extracted quad at $corner, $temp C"
    set extracted [gnet $point extracted $tail]

    # Print and keep the figures
    set ratio [expr {[dict get $extracted gnet] / [dict get $schematic gnet]}]
    set figures [list \
        tail_ua [format %.3f [expr {$tail * 1e6}]] \
        cap_tankp_vss_ff [format %.3f [expr {[dict get $caps TANKP.VSS] * 1e15}]] \
        cap_tankn_vss_ff [format %.3f [expr {[dict get $caps TANKN.VSS] * 1e15}]] \
        cap_diff_vss_ff [format %.3f [expr {([dict get $caps TANKP.VSS] - [dict get $caps TANKN.VSS]) * 1e15}]] \
        cap_tankp_vdd_ff [format %.3f [expr {[dict get $caps TANKP.VDD] * 1e15}]] \
        cap_tankn_vdd_ff [format %.3f [expr {[dict get $caps TANKN.VDD] * 1e15}]] \
        cap_tankp_tail_ff [format %.3f [expr {[dict get $caps TANKP.TAIL] * 1e15}]] \
        cap_tankn_tail_ff [format %.3f [expr {[dict get $caps TANKN.TAIL] * 1e15}]] \
        cm_schematic_v [format %.5f [dict get $schematic cm]] \
        cm_extracted_v [format %.5f [dict get $extracted cm]] \
        gnet_schematic_ms [format %.6f [expr {[dict get $schematic gnet] * 1e3}]] \
        gnet_extracted_ms [format %.6f [expr {[dict get $extracted gnet] * 1e3}]] \
        gnet_ratio [format %.6f $ratio] \
        gnet_limit_pct [format %g $limit_pct]]
    set text ""
    foreach {name value} $figures {
        bench::figure $name $value
        append text "$name = $value\n"
    }
    kit::write_file $report $text

    compare [dict get $schematic gnet] [dict get $extracted gnet] $limit_pct
    puts "the extracted Gnet lies within $limit_pct % of the schematic's"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main {quad::main $argv}
}
