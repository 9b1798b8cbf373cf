#!/usr/bin/env tclsh
# gm/ID tables of the lvt devices

namespace eval gmid_gen {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable width 10
    variable vgs_step 0.02
    variable vgs_stop 1.2
    variable vds {0.2 0.6 1.0}
    variable vsb {0 0.3}
    variable temps {-40 27 125}
    variable devices {
        nfet_01v8_lvt {prefix XN lengths {0.15 0.25 0.5 1.0}}
        pfet_01v8_lvt {prefix XP lengths {0.35}}
    }
    variable quantities {id_w gm_id gds_id cgg_w vth}
    variable units {id_w uA/um gm_id 1/V gds_id 1/V cgg_w fF/um vth V}
    variable parameters {id gm gds cgg vth}
}
source [file join $gmid_gen::root sizing kit.tcl]

# List the grid of gate voltages
proc gmid_gen::vgs_grid {} {
    variable vgs_step
    variable vgs_stop
    set grid {}
    set count [expr {round($vgs_stop / $vgs_step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [format %.4g [expr {$index * $vgs_step}]]
    }
    return $grid
}

# List the instances of the deck as {device length instance}
proc gmid_gen::instances {} {
    variable devices
    set found {}
    dict for {device spec} $devices {
        set serial 0
        foreach length [dict get $spec lengths] {
            lappend found [list $device $length [dict get $spec prefix][incr serial]]
        }
    }
    return $found
}

# Name the ngspice vector of one operating-point parameter
proc gmid_gen::vector {device instance parameter} {
    return "@m.[string tolower $instance].msky130_fd_pr__$device\[$parameter\]"
}

# List the vectors that each sweep writes
proc gmid_gen::vectors {} {
    variable parameters
    set found {v(g) v(d)}
    foreach entry [instances] {
        lassign $entry device length instance
        foreach parameter $parameters {
            lappend found [vector $device $instance $parameter]
        }
    }
    return $found
}

# Write the sweep deck of one corner
proc gmid_gen::deck {corner} {
    variable width
    variable vds
    variable vsb
    variable temps
    variable vgs_step
    variable vgs_stop

    set vectors [vectors]
    set vds_step [expr {([lindex $vds end] - [lindex $vds 0]) / ([llength $vds] - 1)}]

    set lines [list "* gm/ID sweep of the lvt devices at [dict get $corner name]"]
    lappend lines {*}[kit::models $corner] ".temp 27" ""
    lappend lines "* nfets share gate, drain and bulk" "Vg g 0 0" "Vd d 0 [lindex $vds 0]" "Vb b 0 0"
    foreach entry [instances] {
        lassign $entry device length instance
        if {[string match nfet* $device]} {
            lappend lines "$instance d g 0 b sky130_fd_pr__$device w=$width l=$length"
        }
    }
    lappend lines "" "* pfets see the same magnitudes" "Egp gp 0 g 0 -1" "Edp dp 0 d 0 -1" "Vbp bp 0 0"
    foreach entry [instances] {
        lassign $entry device length instance
        if {[string match pfet* $device]} {
            lappend lines "$instance dp gp 0 bp sky130_fd_pr__$device w=$width l=$length"
        }
    }
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "set noaskquit"
    lappend lines "foreach celsius $temps" "  option temp = \$celsius" "  foreach vsb $vsb"
    lappend lines "    alter vb dc = -\$vsb" "    alter vbp dc = \$vsb" "    save $vectors"
    lappend lines "    dc vg 0 $vgs_stop $vgs_step vd [lindex $vds 0] [lindex $vds end] $vds_step"
    lappend lines "    wrdata sweep_{\$celsius}_{\$vsb}.txt $vectors"
    lappend lines "    echo \"swept \$celsius C, VSB \$vsb V\"" "    destroy all" "  end" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Count the circuits that an ngspice log loaded
proc gmid_gen::model_loads {text} {
    return [regexp -all -line {^Circuit: } $text]
}

# Read one wrdata file into a dict keyed by {vds vgs} of the vector values
proc gmid_gen::read_sweep {path vectors} {
    variable vds
    if {[catch {open $path} channel]} {
        error "cannot read the sweep: $channel"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    if {![string is list $header] || [lrange $header 1 end] ne $vectors} {
        error "$path: the header does not list the deck's vectors"
    }
    set grid [vgs_grid]
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string is list $line] || [llength $line] != [llength $vectors] + 1} {
            error "$path line $number: [llength $line] fields, expected [expr {[llength $vectors] + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {[catch {list [grid_value $vds [lindex $line 2]] [grid_value $grid [lindex $line 1]]} key]} {
            error "$path line $number: $key"
        }
        if {[dict exists $found $key]} {
            error "$path line $number: the point $key comes twice"
        }
        dict set found $key [lrange $line 3 end]
    }
    set expected [expr {[llength $grid] * [llength $vds]}]
    if {[dict size $found] != $expected} {
        error "$path holds [dict size $found] points, expected $expected"
    }
    return $found
}

# Return the grid entry that a swept value stands for
proc gmid_gen::grid_value {grid value} {
    foreach entry $grid {
        if {abs($entry - $value) <= 1e-6} {
            return $entry
        }
    }
    error "$value V is off the grid"
}

# Turn the raw parameters of one point into the stored quantities
proc gmid_gen::quantities {values} {
    variable width
    lassign $values id gm gds cgg vth
    set current [expr {abs($id)}]
    if {$current == 0} {
        error "zero drain current"
    }
    return [list \
        [expr {$current / $width * 1e6}] \
        [expr {$gm / $current}] \
        [expr {$gds / $current}] \
        [expr {$cgg / $width * 1e15}] \
        $vth]
}

# Collect the curves of one corner from its sweep files
proc gmid_gen::collect {folder corner_name curves_name} {
    upvar $curves_name curves
    variable temps
    variable vsb
    variable vds
    variable quantities
    variable parameters
    set vectors [vectors]
    set grid [vgs_grid]
    foreach temp $temps {
        foreach bulk $vsb {
            set points [read_sweep [file join $folder sweep_${temp}_$bulk.txt] $vectors]
            set column 0
            foreach entry [instances] {
                lassign $entry device length instance
                foreach drain $vds {
                    set series {}
                    foreach gate $grid {
                        set values [lrange [dict get $points [list $drain $gate]] $column [expr {$column + [llength $parameters] - 1}]]
                        if {[catch {quantities $values} stored]} {
                            error "$corner_name $device L $length at VGS $gate V, VDS $drain V, VSB $bulk V, $temp C: $stored"
                        }
                        foreach quantity $quantities value $stored {
                            dict lappend series $quantity [format %.4g $value]
                        }
                    }
                    dict for {quantity values} $series {
                        dict set curves $device [list $corner_name $temp $length $drain $bulk $quantity] $values
                    }
                }
                incr column [llength $parameters]
            }
        }
    }
}

# Write one device's table
proc gmid_gen::write_table {path device corners curves} {
    variable devices
    variable width
    variable temps
    variable vds
    variable vsb
    variable units
    variable quantities
    set channel [open $path w]
    puts $channel "# Generated by tables/gmid.tcl from the sky130A combined models: regenerate with make tables, do not edit"
    puts $channel [list table device $device]
    puts $channel [list table kit sky130A]
    puts $channel [list table width $width]
    puts $channel [list table corners $corners]
    puts $channel [list table temp $temps]
    puts $channel [list table l [dict get $devices $device lengths]]
    puts $channel [list table vds $vds]
    puts $channel [list table vsb $vsb]
    puts $channel [list table vgs [vgs_grid]]
    puts $channel [list table units $units]
    foreach corner $corners {
        foreach temp $temps {
            foreach length [dict get $devices $device lengths] {
                foreach drain $vds {
                    foreach bulk $vsb {
                        foreach quantity $quantities {
                            set key [list $corner $temp $length $drain $bulk $quantity]
                            puts $channel [list sweep {*}$key [dict get $curves $device $key]]
                        }
                    }
                }
            }
        }
    }
    close $channel
}

# Plot gm/ID against ID/W at tt for the three temperatures
proc gmid_gen::plot {folder figures device curves} {
    variable devices
    variable temps
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    set data [file join $folder gmid_$device.dat]
    set channel [open $data w]
    set plots {}
    set block 0
    set colours {-40 "#1f5fbf" 27 "#2a9d3a" 125 "#c0392b"}
    set dash 0
    foreach length [dict get $devices $device lengths] {
        incr dash
        foreach temp $temps {
            foreach id_w [dict get $curves $device [list tt $temp $length 0.6 0 id_w]] \
                    gm_id [dict get $curves $device [list tt $temp $length 0.6 0 gm_id]] {
                puts $channel "$id_w $gm_id"
            }
            puts $channel "\n"
            lappend plots "'$data' index $block using 1:2 with lines lw 2 dt $dash lc rgb '[dict get $colours $temp]' title '$temp C, L $length um'"
            incr block
        }
    }
    close $channel

    set image [file join $figures gmid_$device.png]
    set script [file join $folder gmid_$device.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 900,600 font 'sans,11' noenhanced"
    puts $channel "set output '$image'"
    puts $channel "set title '$device at tt, VDS 0.6 V, VSB 0 V, W 10 um'"
    puts $channel "set logscale x"
    puts $channel "set format x '1e%L'"
    puts $channel "set xrange \[1e-4:1e3\]"
    puts $channel "set yrange \[0:40\]"
    puts $channel "set xlabel 'ID/W (uA/um)'"
    puts $channel "set ylabel 'gm/ID (1/V)'"
    puts $channel "set grid"
    puts $channel "set key top right"
    puts $channel "plot [join $plots {, }]"
    close $channel
    exec gnuplot $script
    return $image
}

# Start the sweep of one corner in its own folder
proc gmid_gen::start {folder corner} {
    variable jobs
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder gmid.sp] w]
    puts -nonewline $channel [deck $corner]
    close $channel
    kit::spiceinit $folder

    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) [pwd]

    # Without stdbuf ngspice holds its progress lines until it ends
    set pipe [open |[list stdbuf -oL ngspice -b gmid.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0 -buffering line
    set name [dict get $corner name]
    dict set jobs $name [dict create pipe $pipe log [open [file join $folder gmid.log] w] swept 0 status running]
    fileevent $pipe readable [list gmid_gen::relay $name]
}

# Copy a run's output to its log and print its progress
proc gmid_gen::relay {name} {
    variable jobs
    variable temps
    variable vsb
    set pipe [dict get $jobs $name pipe]
    set log [dict get $jobs $name log]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^swept (.*)$} $line -> point]} {
            set swept [expr {[dict get $jobs $name swept] + 1}]
            dict set jobs $name swept $swept
            puts "  $name: swept $point ($swept/[expr {[llength $temps] * [llength $vsb]}])"
        }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set status ok
        if {[catch {close $pipe} message]} {
            set status "ngspice ended with: $message"
        }
        close $log
        dict set jobs $name status $status
        set ::gmid_gen::finished $name
    }
}

# Run every corner, at most jobs at a time, and return the folders
proc gmid_gen::run_all {out corners limit} {
    variable jobs
    set jobs {}
    set queue [dict keys $corners]
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $limit} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            puts "  $name: started"
            start [file join $out run $name] [dict get $corners $name]
            incr running
        }
        vwait ::gmid_gen::finished
        incr running -1
        set name $::gmid_gen::finished
        puts "  $name: finished"
    }
    return $jobs
}

# Check one corner's log and return its figures
proc gmid_gen::check_run {folder name status} {
    if {$status ne "ok"} {
        error "$name: $status"
    }
    set channel [open [file join $folder gmid.log]]
    set text [read $channel]
    close $channel
    set errors [kit::log_errors $text]
    if {[llength $errors] > 0} {
        error "$name: ngspice reported [join [lrange $errors 0 2] {; }]"
    }
    set loads [model_loads $text]
    if {$loads != 1} {
        error "$name: the log shows $loads model loads, expected one"
    }
    return $loads
}

# Generate both tables and their figures
proc gmid_gen::main {arguments} {
    variable devices
    variable root
    set options [kit::options [dict create -out [file join $root build tables] -kit sky130A -jobs 5] $arguments]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs '$jobs' is not a whole number of at least 1"
    }
    kit::folder [dict get $options -kit]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }

    # Stop on an error inside an event handler rather than wait for the run that never ends
    interp bgerror {} [list apply {{message options} {
        puts stderr "error: $message"
        exit 1
    }}]

    set start [clock milliseconds]
    set out [file normalize [dict get $options -out]]
    set corners [kit::corners [file join $root signoff sro.limits.toml]]
    puts "gm/ID tables: [dict size $corners] corners, $jobs at a time, into $out"
    set runs [run_all $out $corners $jobs]

    # Check and read every corner before anything is written
    set curves {}
    dict for {name corner} $corners {
        set folder [file join $out run $name]
        set loads [check_run $folder $name [dict get $runs $name status]]
        collect $folder $name curves
        puts "  $name: $loads model load, sweeps read"
    }

    file mkdir [file join $out figures]
    foreach device [dict keys $devices] {
        set path [file join $out $device.tcl]
        write_table $path $device [dict keys $corners] $curves
        puts "  wrote $path ([file size $path] bytes)"
        puts "  wrote [plot [file join $out run] [file join $out figures] $device $curves]"
    }
    puts "gm/ID tables took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gmid_gen::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
