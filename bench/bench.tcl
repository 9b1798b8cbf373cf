# Shared parts of the sro_core command benches

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable points [file join $root netlist sro_core.points]
    variable ports {vdd 0 tankp tankn quench regen pd code3 code2 code1 code0 trim3 trim2 trim1 trim0}
}
source [file join $bench::root sizing kit.tcl]

# Return the point that signoff runs, from its environment
proc bench::point {} {
    set point {}
    foreach {key name} {corner CORNER temp TEMP vdd VDD dir DIR header HEADER netlist NETLIST} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set, so this is not a signoff run"
        }
        dict set point $key $::env(SIGNOFF_$name)
    }
    kit::number "SIGNOFF_TEMP" [dict get $point temp] -55 150
    kit::number "SIGNOFF_VDD" [dict get $point vdd] 0.5 1.95
    foreach key {header netlist} {
        if {![file readable [dict get $point $key]]} {
            error "cannot read the $key file [dict get $point $key]"
        }
    }
    file mkdir [dict get $point dir]
    return $point
}

# Read the tank, the cycle and the engine's predictions at one point from the points file
proc bench::predicted {corner temp {path ""}} {
    variable points
    if {$path eq ""} {
        set path $points
    }
    set text [kit::read_file $path "points file"]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            error "$path line $number: cannot read '[string range $line 0 60]'"
        }
        switch -- [lindex $line 0] {
            tank - cycle {
                if {[llength $line] != 2} {
                    error "$path line $number: '[lindex $line 0]' takes one dict"
                }
                dict set found [lindex $line 0] [lindex $line 1]
            }
            point {
                if {[llength $line] != 4} {
                    error "$path line $number: a point line holds corner, temperature and a dict"
                }
                lassign $line - name celsius values
                if {$name eq $corner && $celsius == $temp} {
                    dict set found point $values
                }
            }
            default {
                error "$path line $number: unknown line '[lindex $line 0]'"
            }
        }
    }
    foreach {key fields least} {tank {l q f0} 1e-15 cycle {period on_time regen_time} 1e-15 point {trim sa_code free_code} 0
            point {f_sa f_free release} 1e-15} {
        if {![dict exists $found $key]} {
            error "$path holds no [expr {$key eq "point" ? "point $corner, $temp C" : $key}]"
        }
        foreach field $fields {
            if {![dict exists $found $key $field]} {
                error "$path: $key has no $field"
            }
            kit::number "$key $field in $path" [dict get $found $key $field] $least 1e12
        }
    }

    # the inductor's own series loss, its parallel equivalent and the capacitance that tunes it to f0
    set l [dict get $found tank l]
    set omega [expr {2 * acos(-1) * [dict get $found tank f0]}]
    dict set found tank rs [expr {$omega * $l / [dict get $found tank q]}]
    dict set found tank gp [expr {1 / ([dict get $found tank q] * $omega * $l)}]
    dict set found tank c [expr {1 / ($omega ** 2 * $l)}]
    return $found
}

# Return the instance line of the block, its ports on the bench's nodes
proc bench::dut {} {
    variable ports
    return "Xdut [join $ports] sro_core"
}

# Return the off-chip inductor with its series loss between the tank pins
proc bench::inductor {tank} {
    return [list "Lt tankp tankl [dict get $tank l]" "Rt tankl tankn [format %.6g [dict get $tank rs]]"]
}

# Return a source on every input port at a DC level, a port given a waveform taking it instead
#
# Levels hold quench, regen and pd as 0 or 1 and code and trim as whole numbers
# from 0 to 15. Waveforms map a port node to the rest of its source line.
proc bench::inputs {vdd levels {waveforms {}}} {
    set lines [list "Vdd vdd 0 [expr {[dict exists $waveforms vdd] ? [dict get $waveforms vdd] : "dc $vdd"}]"]
    foreach port {quench regen pd} {
        set level [dict get $levels $port]
        if {$level ni {0 1}} {
            error "$port is '$level', not 0 or 1"
        }
        lappend lines "V$port $port 0 [expr {[dict exists $waveforms $port] ? [dict get $waveforms $port] : "dc [expr {$level * $vdd}]"}]"
    }
    foreach bus {code trim} {
        set value [dict get $levels $bus]
        if {![string is integer -strict $value] || $value < 0 || $value > 15} {
            error "$bus is '$value', not a whole number from 0 to 15"
        }
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set node $bus$bit
            set level [expr {($value >> $bit) & 1}]
            lappend lines "V$node $node 0 [expr {[dict exists $waveforms $node] ? [dict get $waveforms $node] : "dc [expr {$level * $vdd}]"}]"
        }
    }
    return $lines
}

# Write a deck named NAME.sp on signoff's header and netlist into a folder, the run folder by default, and return its path
proc bench::write_deck {point name what lines {folder ""}} {
    if {$folder eq ""} {
        set folder [dict get $point dir]
    }
    set deck [list "* sro_core $what at [dict get $point corner], [dict get $point temp] C" \
        ".include [dict get $point header]" ".include [dict get $point netlist]" {*}$lines ".end"]
    set path [file join $folder $name.sp]
    kit::write_file $path [join $deck \n]\n
    return $path
}

# Write a deck into the run folder, run it in one ngspice and return the log
proc bench::run {point name lines} {
    return [kit::ngspice [dict get $point dir] [write_deck $point $name "$name bench" $lines]]
}

# Print one figure as signoff reads it
proc bench::figure {name value} {
    puts "$name = $value"
}

# Run a bench's main procedure, exiting non-zero with the reason when it fails
proc bench::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
