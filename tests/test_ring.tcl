# Guard-ring continuity of the drawn quad, its variants and the guard_ring_drop fault

set ring_python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set ring_magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.tech magic sky130A.magicrc]
set ring_drawn [file join $scratch drawn.gds]
set ring_variants [file join $scratch variants]
set ring_side sro_core_quad_ring_x

# Run the check and return its one line, which must be a pass
proc ring_passes {gds {top sro_core_quad}} {
    set output [exec $::ring_python layout/ring_check.py $gds $top 2>@1]
    if {![string match "ring: $top: the guard ring is one closed loop of * pieces around * gates" $output]} {
        error "the check passed with '$output'"
    }
    puts "      $output"
    return $output
}

# Fail unless the check exits 1 with one line starting 'ring: ' that holds the words
proc ring_refuses {gds words {top sro_core_quad}} {
    if {![catch {exec $::ring_python layout/ring_check.py $gds $top 2>@1} output options]} {
        error "accepted: $output"
    }
    set code [dict get $options -errorcode]
    set lines [split [string trim $output] \n]
    set line [lindex $lines 0]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        error "the check stopped with $code: $output"
    }
    if {[llength $lines] != 2 || [lindex $lines 1] ne "child process exited abnormally"} {
        error "the check printed more than one line: $output"
    }
    if {![string match "ring: *" $line] || [string first $words $line] < 0} {
        error "the line '$line' does not say '$words'"
    }
    puts "      refused: $line"
    return $line
}

# Copy what make ring reads into a folder of its own, leaving out the cells named
proc ring_copy {name {leave {}}} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder layout] [file join $folder build mag]
    file copy Makefile $folder
    file copy layout/gds.tcl layout/ring_check.py [file join $folder layout]
    foreach path [glob build/mag/*.mag] {
        if {[file rootname [file tail $path]] ni $leave} {
            file copy $path [file join $folder build mag]
        }
    }
    return $folder
}

# Run the fault's build step in a folder, as signoff does in its copy
proc ring_drop {folder} {
    set root [pwd]
    cd $folder
    try {
        return [exec tclsh [file join $root tests faults guard_ring_drop.tcl] 2>@1]
    } finally {
        cd $root
    }
}

# Read the side segments of a .mag as instance name and y of its transform
proc ring_sides {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sides {}
    foreach {match name y} [regexp -all -inline \
            "use $::ring_side +(\\S+)\\ntimestamp \\S+\\ntransform \\S+ \\S+ \\S+ \\S+ \\S+ (\\S+)" $text] {
        dict set sides $name $y
    }
    return $sides
}

# Rewrite the quad of a folder with the use blocks of the side segments swapped or removed
proc ring_edit_sides {folder how} {
    set path [file join $folder build mag sro_core_quad.mag]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set blocks {}
    set index 0
    foreach line $lines {
        if {[string match "use $::ring_side *" $line]} {
            set first $index
        } elseif {[info exists first] && [string match "box *" $line]} {
            lappend blocks [list $first $index]
            unset first
        }
        incr index
    }
    if {[llength $blocks] != 2} {
        error "$path holds [llength $blocks] uses of $::ring_side, not 2"
    }
    lassign $blocks one two
    set before [lrange $lines 0 [lindex $one 0]-1]
    set between [lrange $lines [lindex $one 1]+1 [lindex $two 0]-1]
    set after [lrange $lines [lindex $two 1]+1 end]
    if {$how eq "swap"} {
        set lines [concat $before [lrange $lines {*}$two] $between [lrange $lines {*}$one] $after]
    } else {
        set lines [concat $before $between $after]
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# The drawn quad, written as make ring writes it
case "ring passes the drawn quad" {
    set output [exec make -s ring 2>@1]
    if {![regexp {^ring: sro_core_quad: the guard ring is one closed loop of 8 pieces around (\d+) gates$} $output -> ring_gates]} {
        error "make ring printed '$output'"
    }
    puts "      $output"
    file copy -force build/gds/sro_core_quad.gds $ring_drawn
}
case "ring variants are made from the drawn quad" {
    puts "      [exec $ring_python tests/cases/ring_variants.py $ring_drawn $ring_variants 2>@1]"
}

# An open ring, whichever layer or piece opens it
foreach {variant words} {
    side_dropped "the guard ring is not closed, its tap (65/44) merges into 1 part with 0 holes"
    sides_dropped "the guard ring is not closed, its tap (65/44) merges into 2 parts with 0 holes"
    corner_dropped "the guard ring is not closed"
    gap_027 "the guard ring is not closed"
    gap_0005 "the guard ring is not closed"
    metal1_cut "the guard ring is not closed, its metal1 (68/20)"
} {
    case "ring refuses $variant" [list ring_refuses [file join $ring_variants $variant.gds] $words]
}

# Gates outside the ring, all of them or the column one grid step past its edge
case "ring refuses the ring beside the quad" {
    ring_refuses [file join $ring_variants beside.gds] \
        "the guard ring does not enclose every gate: $ring_gates of $ring_gates lie outside it"
}
case "ring refuses a gate one grid step past the ring" {
    set line [ring_refuses [file join $ring_variants edge_past.gds] "the guard ring does not enclose every gate: "]
    if {![regexp {: (\d+) of (\d+) lie outside it$} $line -> outside gates] || $outside < 1 || $outside >= $gates} {
        error "'$line' does not count some but not every gate outside"
    }
}
case "ring passes gates whose edge meets the ring's hole" {
    ring_passes [file join $ring_variants edge_met.gds]
}

# Inputs that cannot be checked
foreach {name file words} {
    "no ring pieces" no_ring.gds "no ring pieces"
    "no gates" no_gates.gds "no gates"
    "a missing file" absent.gds "absent.gds is missing"
    "a garbled file" garbled.gds "cannot be read as a layout"
    "a truncated file" truncated.gds "cannot be read as a layout"
} {
    case "ring refuses $name" [list ring_refuses [file join $ring_variants $file] $words]
}
case "ring refuses a top cell that the file does not hold" {
    ring_refuses $ring_drawn "holds no cell sro_core" sro_core
}
case "ring gds writer refuses a cell it cannot read" {
    expect_error {
        exec magic -dnull -noconsole -rcfile $ring_magicrc layout/gds.tcl sro_core_absent build/mag \
            [file join $scratch absent.gds] </dev/null 2>@1
    } "gds: the cell sro_core_absent cannot be read"
}
case "make ring refuses a missing quad" {
    expect_error {exec make -s -C [ring_copy no_quad sro_core_quad] ring 2>@1} "run make layout first"
}
case "make ring refuses a quad whose finger cell is missing" {
    expect_error {exec make -s -C [ring_copy no_finger sro_core_quad_nfet] ring 2>@1} \
        "its sub-cell sro_core_quad_nfet cannot be read"
}

# The fault's build step in a copy: clean, then with the bottom side dropped
case "ring fault copy passes before the drop" {
    set ring_fault [ring_copy fault]
    puts "      [exec make -s -C $ring_fault ring 2>@1]"
}
case "ring fault guard_ring_drop opens the ring" {
    puts "      [ring_drop $ring_fault]"
    if {![catch {exec make -s -C $ring_fault ring 2>@1} output]} {
        error "make ring passed: $output"
    }
    set line [lindex [split $output \n] 0]
    if {![string match "ring: sro_core_quad: *the guard ring is not closed*" $line]} {
        error "make ring failed with '$output', not with the guard ring is not closed"
    }
    puts "      refused: $line"
}

# The drop takes the lowest side in either order of the use blocks
foreach order {drawn swap} {
    case "ring fault drops the lowest side, $order order" [list apply {{order} {
        set folder [file join $::scratch order_$order]
        file mkdir [file join $folder build mag]
        file copy build/mag/sro_core_quad.mag [file join $folder build mag]
        if {$order eq "swap"} {
            ring_edit_sides $folder swap
        }
        set path [file join $folder build mag sro_core_quad.mag]
        set sides [ring_sides $path]
        set lowest [lindex [lsort -stride 2 -index 1 -integer $sides] 0]
        puts "      [ring_drop $folder]"
        set left [ring_sides $path]
        if {[dict exists $left $lowest] || [dict size $left] != [dict size $sides] - 1} {
            error "the drop left {$left} of {$sides}, not every side but $lowest"
        }
    }} $order]
}
case "ring fault refuses a quad without sides" {
    set folder [file join $scratch no_sides]
    file mkdir [file join $folder build mag]
    file copy build/mag/sro_core_quad.mag [file join $folder build mag]
    ring_edit_sides $folder remove
    expect_error {ring_drop $folder} "holds no use of sro_core_quad_ring_x"
}
