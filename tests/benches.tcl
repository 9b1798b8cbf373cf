# Run a command bench at one point outside signoff, as signoff would

source [file join [file dirname [file normalize [info script]]] .. sizing kit.tcl]

# Write a header like signoff's for one corner and temperature, and return its path
proc bench_header {folder corner temp} {
    set corners [kit::corners signoff/sro.limits.toml]
    if {![dict exists $corners $corner]} {
        error "signoff/sro.limits.toml has no corner $corner"
    }
    set lines [concat [list "* $corner temp=$temp"] [kit::models [dict get $corners $corner]] \
        [list ".option seed=1" ".temp $temp" ".param vdd=[dict get $corners $corner vdd]"]]
    set path [file join $folder header.spice]
    kit::write_file $path [join $lines \n]\n
    return $path
}

# Run bench/NAME.tcl at a point and return the figures it printed as a dict
#
# Options: -netlist (default netlist/sro_core.spice), -folder (default a scratch
# folder of the bench and point), -root (the project copy to run in). A bench
# that exits non-zero fails the caller with its last lines.
proc bench_run {name corner temp args} {
    global scratch
    set options [kit::options [dict create -netlist netlist/sro_core.spice -folder "" -root [pwd]] $args]
    set folder [dict get $options -folder]
    if {$folder eq ""} {
        set folder [file join $scratch bench $name ${corner}_$temp]
    }
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    file copy [dict get $options -netlist] $netlist
    set corners [kit::corners signoff/sro.limits.toml]

    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_PROCESS [dict get $corners $corner process] \
        SIGNOFF_TEMP $temp SIGNOFF_VDD [dict get $corners $corner vdd] SIGNOFF_DIR $folder SIGNOFF_SEED 1 \
        SIGNOFF_HEADER [bench_header $folder $corner $temp] SIGNOFF_NETLIST $netlist]
    set here [pwd]
    cd [dict get $options -root]
    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr tclsh [file join bench $name.tcl] 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    foreach key [array names ::env SIGNOFF_*] {
        unset ::env($key)
    }
    array set ::env $saved

    kit::write_file [file join $folder output.txt] $output
    if {$failed} {
        error "bench $name at $corner, $temp C failed: [join [lrange [split $output \n] end-3 end] { / }]"
    }
    set figures [dict create seconds $seconds]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    puts [format "      bench %s at %s, %s C took %.1f s: %s" $name $corner $temp $seconds \
        [join [lmap {key value} [dict remove $figures seconds] {string cat $key " " $value}] {, }]]
    return $figures
}

# Copy the netlist into a folder, apply a deliberate test bug from tests/faults to the copy, and return its path
proc bench_patched {patch folder} {
    file delete -force $folder
    file mkdir [file join $folder netlist]
    file copy netlist/sro_core.spice [file join $folder netlist sro_core.spice]
    if {[catch {exec patch -p1 --fuzz=0 --batch --silent --no-backup-if-mismatch -d $folder -i [file normalize $patch]} message]} {
        error "[file tail $patch] does not apply to netlist/sro_core.spice: $message"
    }
    return [file join $folder netlist sro_core.spice]
}

# Copy the files that a bench reads into a tree of its own, to run it there with -root
proc bench_tree {name folder} {
    file delete -force $folder
    foreach path [list bench/bench.tcl bench/$name.tcl sizing/kit.tcl netlist/sro_core.points netlist/sro_core.spice] {
        file mkdir [file join $folder [file dirname $path]]
        file copy $path [file join $folder $path]
    }
    return $folder
}
