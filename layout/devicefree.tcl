# Port match of cells without devices

namespace eval devicefree {}

# Read the one subcircuit of a SPICE file
proc devicefree::subcircuit {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set name ""
    set ports {}
    set elements {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    error "$path holds more than one subcircuit"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            .ends {
                set ended 1
            }
            .end {}
            default {
                if {$name eq "" || $ended} {
                    error "$path: a line outside the subcircuit: $line"
                }
                lappend elements $line
            }
        }
    }
    if {$name eq "" || !$ended} {
        error "$path holds no complete subcircuit"
    }
    return [dict create name $name ports $ports elements $elements]
}

# Hold an extracted netlist to its schematic
proc devicefree::match {schematic extracted} {
    set want [devicefree::subcircuit $schematic]
    set got [devicefree::subcircuit $extracted]
    if {[llength [dict get $want elements]]} {
        error "$schematic holds devices, so it needs the real LVS"
    }
    if {[llength [dict get $got elements]]} {
        error "$extracted holds [llength [dict get $got elements]] elements that the schematic has not: [lindex [dict get $got elements] 0]"
    }
    if {[dict get $want name] ne [dict get $got name]} {
        error "the schematic is [dict get $want name], the layout [dict get $got name]"
    }
    set wanted [lsort [dict get $want ports]]
    set found [lsort [dict get $got ports]]
    if {$wanted ne $found} {
        error "[dict get $want name]: the schematic's ports are {$wanted}, the layout's {$found}"
    }
    return "[dict get $want name]: ports {$wanted} match and neither holds a device"
}

# Match schematic and extracted netlist pairs from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0 || [llength $argv] % 2} {
        puts stderr "usage: tclsh layout/devicefree.tcl SCHEMATIC EXTRACTED ..."
        exit 2
    }
    set status 0
    foreach {schematic extracted} $argv {
        if {[catch {devicefree::match $schematic $extracted} message]} {
            puts "FAIL  $message"
            set status 1
        } else {
            puts "pass  $message"
        }
    }
    exit $status
}
