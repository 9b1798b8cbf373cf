# Kit models for the project's ngspice decks

namespace eval kit {
    variable name sky130A
    variable log_error {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Warning from checkvalid|could not find a valid modelname|No compatibility mode selected}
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

# Return one input as a finite number within its range
proc kit::number {name value low high} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        error "$name '$value' is not a finite number"
    }
    if {$number < $low || $number > $high} {
        error "$name $value lies outside $low to $high"
    }
    return $number
}

# Write a number the same way every time it names a key
proc kit::key {number} {
    if {$number == round($number)} {
        return [expr {round($number)}]
    }
    return [format %.6g $number]
}

# Return a list input as distinct key numbers
proc kit::numbers {name values low high} {
    if {![string is list $values] || [llength $values] == 0} {
        error "$name is empty, it needs at least one value"
    }
    set found {}
    foreach value $values {
        set key [key [number $name $value $low $high]]
        if {$key in $found} {
            error "$name holds $value twice"
        }
        lappend found $key
    }
    return $found
}

# Read -name value pairs over their defaults
proc kit::options {defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "options come as -name value pairs, got '$arguments'"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key' ([join [dict keys $defaults] {, }])"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# Refuse a corner that kit::corners could not have made, and return its name
proc kit::check_corner {corner} {
    if {![string is list $corner] || [llength $corner] < 2 || [llength $corner] % 2 != 0} {
        error "corner '$corner' is not a corner of kit::corners"
    }
    foreach key {name process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            error "the corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {![regexp {^\w+$} $name]} {
        error "corner name '$name' is not a plain word"
    }
    number "vdd of corner $name" [dict get $corner vdd] 0.5 1.95
    foreach key {res cap} {
        if {[dict get $corner $key] ni {typ low high}} {
            error "corner $name has $key '[dict get $corner $key]'"
        }
    }
    return $name
}

# Return a file's text, or fail naming what the file is
proc kit::read_file {path what} {
    if {[catch {open $path} channel]} {
        error "cannot read the $what: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Write a file whole, through a temporary file, so that no reader sees it half written
proc kit::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Read one wrdata file into a dict of columns, refusing a short or garbled one
proc kit::read_data {path vectors {rows 0}} {
    if {![file isfile $path]} {
        error "ngspice wrote no $path"
    }
    set lines [split [string trim [read_file $path "ngspice output"]] \n]
    set header [lindex $lines 0]
    if {![string is list $header] || [lrange $header 1 end] ne $vectors} {
        error "$path: the header does not list the deck's vectors"
    }
    set columns [dict create]
    foreach name [concat scale $vectors] {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string is list $line] || [llength $line] != [llength $vectors] + 1} {
            error "$path line $number: [llength $line] fields, expected [expr {[llength $vectors] + 1}]"
        }
        foreach name [concat scale $vectors] value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    set count [expr {[llength $lines] - 1}]
    if {$count < 1 || ($rows > 0 && $count != $rows)} {
        error "$path holds $count rows, expected [expr {$rows > 0 ? $rows : {at least one}}]"
    }
    return $columns
}

# Return the lines of every table of one kind in a limits file, each line as {number text}
proc kit::limit_tables {limits kind} {
    set text [read_file $limits "limits file"]

    set tables {}
    set inside 0
    set number 0
    foreach line [concat [split $text \n] {[[end]]}] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([^]]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend tables $lines
            }
            set inside [expr {$table eq $kind}]
            set lines {}
        } elseif {$inside} {
            lappend lines [list $number $line]
        }
    }
    return $tables
}

# Read the [[corner]] tables of a limits file
proc kit::corners {limits} {
    set found {}
    foreach lines [limit_tables $limits corner] {
        set corner {res typ cap typ}
        foreach entry $lines {
            lassign $entry number line
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                    || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
                dict set corner $key $value
            } else {
                error "$limits line $number: cannot read '$line' in a corner"
            }
        }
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

# Read the [[spec]] tables of a limits file as name, figure, limit sense, limit and temperatures
proc kit::specs {limits} {
    set specs {}
    foreach lines [limit_tables $limits spec] {
        set spec {}
        foreach entry $lines {
            set line [lindex $entry 1]
            if {[regexp {^(name|figure|unit)\s*=\s*"([^"]*)"$} $line -> key value]} {
                dict set spec $key $value
            } elseif {[regexp {^(min|max)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
                if {![string is double -strict $value]} {
                    error "$limits: cannot read the limit '$line'"
                }
                dict set spec sense $key
                dict set spec $key $value
                dict set spec limit $value
            } elseif {[regexp {^at\s*=\s*\{\s*temp\s*=\s*\[([^]]*)\]\s*\}$} $line -> temps]} {
                dict set spec temps [lmap value [split $temps ,] {string trim $value}]
            }
        }
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$limits: a spec has no $key"
            }
        }
        if {[dict exists $spec min] == [dict exists $spec max]} {
            error "$limits: spec [dict get $spec name] needs exactly one of min and max"
        }
        dict set specs [dict get $spec name] $spec
    }
    if {[dict size $specs] == 0} {
        error "$limits holds no spec"
    }
    return $specs
}

# Return the model lines of one kit section, with whole paths and its calls written out
proc kit::section {path section} {
    set text [read_file $path "model library"]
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
    if {($res eq "typ") != ($cap eq "typ")} {
        error "corner [dict get $corner name] sets res $res with cap $cap, and the kit pairs a typical passive only with the other typical"
    }
    if {$res ne "typ"} {
        if {![string match "*res_nom*" $lines]} {
            error "section [dict get $corner process] of $library names no passive corner"
        }
        set lines [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $lines]
    }

    # Stamp each model file's size and time, so that a cached run notices a kit changed in place
    set stamps {}
    foreach line [split $lines \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            if {[catch {list [file size $path] [file mtime $path]} stamp]} {
                error "cannot read the model file: $stamp"
            }
            lappend stamps "* $path [join $stamp { }]"
        }
    }
    return [concat [split $lines \n] $stamps]
}

# Write the ngspice start-up file that the kit's models need
#
# A file that already holds the text is left alone, because a run that starts
# in the same folder may be reading it at that moment.
proc kit::spiceinit {folder} {
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    set path [file join $folder .spiceinit]
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return
        }
    }
    write_file $path $text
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

# Run decks side by side, at most limit at a time, and return each log
proc kit::ngspice_all {runs limit} {
    variable finished
    variable output
    array unset output
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "the run limit '$limit' is not a whole number of at least 1"
    }
    set queue [dict keys $runs]
    set pipes {}
    set results {}

    # Write every start-up file before any run reads one
    dict for {name run} $runs {
        kit::spiceinit [lindex $run 0]
    }
    while {[llength $queue] > 0 || [dict size $pipes] > 0} {

        # Start runs up to the limit
        while {[llength $queue] > 0 && [dict size $pipes] < $limit} {
            set queue [lassign $queue name]
            lassign [dict get $runs $name] folder deck
            set folder [file normalize $folder]

            # Keep stderr apart, because its notes would break the lines the deck echoes
            set here [pwd]
            cd $folder
            set ::env(SPICE_USERINIT_DIR) $folder
            set failed [catch {open |[list ngspice -b [file tail $deck] 2> [file rootname [file tail $deck]].err] r} pipe]
            unset ::env(SPICE_USERINIT_DIR)
            cd $here
            if {$failed} {
                kit::stop $pipes
                error "ngspice did not start on $name: $pipe"
            }
            fconfigure $pipe -blocking 0
            dict set pipes $name $pipe
            dict set results $name [list $folder [file join $folder [file rootname [file tail $deck]].log] ""]
            fileevent $pipe readable [list kit::collect $name $pipe]
        }

        # Wait for one run to end
        vwait kit::finished
        lassign $finished name text status
        dict unset pipes $name
        lassign [dict get $results $name] folder log
        set channel [open [file rootname $log].err]
        append text [read $channel]
        close $channel
        write_file $log $text
        set errors [kit::log_errors $text]
        if {$status ne "" || [llength $errors] > 0} {
            kit::stop $pipes
            error "ngspice failed on $name: [join [lrange [concat $errors [list $status]] 0 2] {; }]"
        }
        dict set results $name $text
    }
    return $results
}

# Stop the runs still going
proc kit::stop {pipes} {
    foreach pipe [dict values $pipes] {
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
    }
}

# Gather one run's output until it ends
proc kit::collect {name pipe} {
    variable output
    append output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status "ngspice ended with: $message"
    }
    set text $output($name)
    unset output($name)
    set kit::finished [list $name $text $status]
}
