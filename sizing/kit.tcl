# Kit models for the project's ngspice decks

namespace eval kit {
    variable name sky130A
    variable log_error {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Warning from checkvalid|could not find a valid modelname}
}

# Return the kit folder, refusing any kit but sky130A
proc kit::folder {{kit sky130A}} {
    variable name
    if {$kit ne $name} {
        error "kit '$kit' is not supported, only $name"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $folder]} {
        error "no kit at '$folder'"
    }
    return $folder
}

# Read the [[corner]] tables of a limits file
proc kit::corners {limits} {
    if {[catch {open $limits} channel]} {
        error "cannot read the limits file: $channel"
    }
    set text [read $channel]
    close $channel

    set corners {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([^]]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [expr {$table eq "corner"}]
            set corner {res typ cap typ}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            dict set corner $key $value
        } else {
            error "$limits line $number: cannot read '$line' in a corner"
        }
    }
    if {$inside} {
        lappend corners $corner
    }

    set found {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$limits: a corner has no $key"
            }
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni {typ low high}} {
                error "$limits: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        dict set found [dict get $corner name] $corner
    }
    if {[dict size $found] == 0} {
        error "$limits holds no corner"
    }
    return $found
}

# Return the model lines of one kit section, with whole paths and its calls written out
proc kit::section {path section} {
    if {[catch {open $path} channel]} {
        error "cannot read the model library: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line -indices "^\\.lib [string map {. \\.} $section]\[ \t]*\$" $text match]} {
        error "$path has no section '$section'"
    }
    set end [string first "\n.endl" $text [lindex $match 1]]
    if {$end < 0} {
        error "$path: section '$section' has no end"
    }
    set body [string range $text [lindex $match 1]+1 $end]

    set lines {}
    foreach line [split $body \n] {
        set words [regsub -all {["']} $line ""]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[kit::section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Return the lines that load the combined models at one corner, as signoff's header does
proc kit::models {corner} {
    set library [file join [kit::folder] libs.tech combined sky130.lib.spice]
    set lines [join [kit::section $library [dict get $corner process]] \n]

    # The kit pairs its passive corners with typical transistors only, so swap them in
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ"} {
        if {![string match "*res_nom*" $lines]} {
            error "section [dict get $corner process] of $library names no passive corner"
        }
        set lines [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $lines]
    }
    return [split $lines \n]
}

# Write the ngspice start-up file that the kit's models need
proc kit::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Return the lines of an ngspice log that make its results worthless
proc kit::log_errors {text} {
    variable log_error
    set found {}
    foreach line [split $text \n] {
        if {[regexp $log_error $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run a deck that lies in its run folder and return its log, failing on any error
proc kit::ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file normalize $folder]
    kit::spiceinit $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [pwd]
    set failed [catch {exec -ignorestderr ngspice -b [file tail $deck] >$log 2>@1} result]
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    set errors [kit::log_errors $text]
    if {$failed || [llength $errors] > 0} {
        error "ngspice failed on $deck: [join [lrange [concat $errors [list $result]] 0 2] {; }]"
    }
    return $text
}
