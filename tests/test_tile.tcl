# Floorplan and drawing of sro_core_quad

source layout/quad_plan.tcl

set tile_magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.tech magic sky130A.magicrc]
set tile_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Read the quad's sizes from the sizes file as the tiler does
proc tile_sizes {} {
    set channel [open build/sizing/sro.dict]
    set text [read $channel]
    close $channel
    set sizes {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            dict set sizes {*}$line
        }
    }
    set quad [dict get $sizes quad]
    return [list [dict create fingers [dict get $quad nfet_fingers] w [dict get $quad nfet_w] l [dict get $quad nfet_l]] \
        [dict create fingers [dict get $quad pfet_fingers] w [dict get $quad pfet_w] l [dict get $quad pfet_l]]]
}

# Run the tiler into a folder and return its exit status and error output
proc tile_run {folder args} {
    global tile_magicrc
    file mkdir $folder
    set failed [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $tile_magicrc layout/tile.tcl -out $folder {*}$args \
            << "" >$folder/stdout.txt 2>$folder/stderr.txt
    } result options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic did not run: $result"
        }
        set status [lindex $code 2]
    }
    set channel [open $folder/stderr.txt]
    set errors [read $channel]
    close $channel
    return [list $status $errors]
}

# Expect the tiler to refuse with a message and write no quad
proc tile_refuses {folder expect args} {
    lassign [tile_run $folder {*}$args] status errors
    if {$status == 0} {
        error "the tiler drew the quad"
    }
    if {[string first $expect $errors] < 0} {
        error "the tiler's error '[string trim $errors]' does not say '$expect'"
    }
    if {[file exists $folder/sro_core_quad.mag]} {
        error "the tiler wrote $folder/sro_core_quad.mag although it refused"
    }
    puts "      refused: [string trim $errors]"
}

# Each pair: both devices as many fingers, each mirrored as often, with one centroid in x
case "tile ABBA over each row pair of the sized quad" {
    lassign [tile_sizes] nfet pfet
    set plan [quad_plan::plan $nfet $pfet]
    set row [dict get $plan row]
    foreach pair [dict get $plan rows] {
        set count {}
        set sum {}
        foreach flipped {0 1} {
            for {set index 0} {$index < $row} {incr index} {
                lassign [quad_plan::device $index $flipped] device mirrored
                dict incr count $device,$mirrored
                dict incr sum $device $index
            }
        }
        foreach device {A B} {
            foreach mirrored {0 1} {
                if {[dict get $count $device,$mirrored] != $row / 2} {
                    error "device $device has [dict get $count $device,$mirrored] fingers mirrored $mirrored in a pair of $row a row"
                }
            }
        }
        if {[dict get $sum A] != [dict get $sum B]} {
            error "the centroids differ: A sums to [dict get $sum A], B to [dict get $sum B]"
        }
    }
    puts "      [dict get $plan pairs nfet] nfet and [dict get $plan pairs pfet] pfet pairs of $row fingers a row"
}

case "tile every other pair swaps the gates on the pads" {
    lassign [tile_sizes] nfet pfet
    set plan [quad_plan::plan $nfet $pfet]
    foreach kind {nfet pfet} {
        set swaps [lmap pair [dict get $plan rows] {
            expr {[dict get $pair kind] eq $kind ? [dict get $pair swap] : [continue]}
        }]
        set ones [llength [lsearch -all $swaps 1]]
        if {abs(2 * $ones - [llength $swaps]) > 1} {
            error "$kind pairs swap $ones of [llength $swaps] times"
        }
    }
}

# Refusals of the plan
foreach {name nfet pfet expect} {
    "pfet fingers no multiple of 4" {fingers 512 w 2 l 0.3} {fingers 66 w 4 l 0.35} "no multiple of 4"
    "nfet fingers no multiple of the pfet fingers" {fingers 100 w 2 l 0.3} {fingers 64 w 4 l 0.35} "no multiple of the 64 pfet fingers"
    "finger too narrow for its tracks" {fingers 512 w 1.1 l 0.3} {fingers 64 w 4 l 0.35} "narrower than the 1.12 um"
    "finger just wide enough for its tracks" {fingers 512 w 1.12 l 0.3} {fingers 64 w 4 l 0.35} ""
    "missing width" {fingers 512 l 0.3} {fingers 64 w 4 l 0.35} "the nfet has no w"
    "garbled length" {fingers 512 w 2 l short} {fingers 64 w 4 l 0.35} "is not a length in um"
} {
    case "tile plan with $name" [list apply {{nfet pfet expect} {
        if {$expect eq ""} {
            quad_plan::plan $nfet $pfet
        } else {
            expect_error [list quad_plan::plan $nfet $pfet] $expect
        }
    }} $nfet $pfet $expect]
}

# The drawn quad against its plan
case "tile drawn box and area equal the plan's" {
    global tile_python
    lassign [tile_sizes] nfet pfet
    set plan [quad_plan::plan $nfet $pfet]
    exec make -s build/figures/sro_core_quad.png
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell("sro_core_quad").bbox()
print(box.left, box.bottom, box.right, box.top)
    }
    set drawn [exec $tile_python -c $script build/figures/sro_core_quad.gds]
    set planned [lmap value [dict get $plan box] {expr {$value}}]
    if {$drawn ne $planned} {
        error "the drawn box is {$drawn} nm, the plan's {$planned} nm"
    }
    puts "      [format %.1f [quad_plan::area $plan]] um2, box {$drawn} nm"
}

case "tile dummy fingers drawn as the netlist counts them" {
    set channel [open build/mag/sro_core_quad.mag]
    set text [read $channel]
    close $channel
    set channel [open netlist/sro_core.spice]
    set netlist [read $channel]
    close $channel
    foreach kind {nfet pfet} name {XQND XQPD} {
        set drawn [regexp -all -line "^use sro_core_quad_${kind}_dummy " $text]
        if {![regexp -line "^$name .* m=(\\d+)$" $netlist -> counted]} {
            error "netlist/sro_core.spice has no $name"
        }
        if {$drawn != $counted} {
            error "$drawn $kind dummies drawn, $counted in the netlist"
        }
    }
}

# Refusals of the tiler
set tile_folder [file join $scratch tile]
file mkdir $tile_folder
set channel [open $tile_folder/garbled.dict w]
puts $channel "# a sizes file with a broken line\nquad {pfet_fingers 64\n"
close $channel
set channel [open $tile_folder/no_quad.dict w]
puts $channel "# a sizes file without the quad\nl 5.6e-9\n"
close $channel
foreach {name words expect} [list \
    "a missing sizes file" [list -sizes $tile_folder/absent.dict] "cannot be read" \
    "a garbled sizes file" [list -sizes $tile_folder/garbled.dict] "cannot be read" \
    "a sizes file without the quad" [list -sizes $tile_folder/no_quad.dict] "has no quad" \
    "the kit nokit" [list -kit nokit] "kit 'nokit' is not drawn" \
    "an unknown option" [list -rows 4] "unknown option '-rows'"] {
    case "tile refuses $name" [list tile_refuses [file join $tile_folder [string map {{ } _} $name]] $expect {*}$words]
}
