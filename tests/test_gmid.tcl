# gm/ID tables: lookup, generator and fresh operating points

source sizing/kit.tcl
source sizing/gmid.tcl
source tables/gmid.tcl

set gmid_scratch [file join $scratch gmid]
file mkdir $gmid_scratch

# Fail unless a number lies within a relative tolerance of another
proc gmid_near {got expected tolerance what} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance * abs($expected)} {
        error "$what is $got, expected $expected within [expr {$tolerance * 100}] %"
    }
}

# Take the committed tables again
proc gmid_committed {} {
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        gmid::use $device [file join tables $device.tcl]
    }
}

# Lookup refusals just past each limit, garbled and missing options
gmid_committed
set channel [open tests/cases/gmid_lookup.tcl]
set gmid_cases [read $channel]
close $channel
foreach {device quantity words expect} $gmid_cases {
    if {$expect eq "ok"} {
        case "gmid lookup $device $quantity $words" [list gmid::lookup $device $quantity {*}$words]
    } else {
        case "gmid lookup $device $quantity $words" [list expect_error [list gmid::lookup $device $quantity {*}$words] $expect]
    }
}

# Take gm/ID just inside and just past both ends of its range
set gmid_range_point {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0}
case "gmid range ends at tt, 27 C" {
    set gmid_curve [gmid::curve nfet_01v8_lvt tt 27 0.15 0.6 0 gm_id]
    set gmid_peak [lsearch -exact -real $gmid_curve [tcl::mathfunc::max {*}$gmid_curve]]
    set gmid_top [lindex $gmid_curve $gmid_peak]
    set gmid_bottom [tcl::mathfunc::min {*}[lrange $gmid_curve $gmid_peak end]]
    if {$gmid_bottom >= $gmid_top} {
        error "no falling side: $gmid_bottom to $gmid_top"
    }
}
case "gmid just below the peak" {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_range_point -gmid [expr {$gmid_top * 0.999}]}
case "gmid at the peak" {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_range_point -gmid $gmid_top}
case "gmid just past the peak" {
    expect_error {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_range_point -gmid [expr {$gmid_top * 1.001}]} "lies outside the table's"
}
case "gmid just above the bottom" {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_range_point -gmid [expr {$gmid_bottom * 1.001}]}
case "gmid just past the bottom" {
    expect_error {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_range_point -gmid [expr {$gmid_bottom * 0.999}]} "lies outside the table's"
}
case "gmid solve returns its own gm/ID" {
    set gate [gmid::lookup nfet_01v8_lvt vgs {*}$gmid_range_point -gmid 15]
    gmid_near [gmid::lookup nfet_01v8_lvt gm_id {*}$gmid_range_point -vgs $gate] 15 1e-6 "gm/ID at the solved VGS"
}
case "gmid on grid returns the stored value" {
    set stored [lindex [dict get [gmid::table nfet_01v8_lvt] curves [list ss 125 0.5 1.0 0.3 id_w]] 30]
    gmid_near [gmid::lookup nfet_01v8_lvt id_w -corner ss -temp 125 -l 0.5 -vds 1.0 -vsb 0.3 -vgs 0.6] $stored 1e-9 "ID/W at a grid point"
}

# Write a small table whose values can be interpolated by hand
proc gmid_small_table {path} {
    set lines {
        {table device nfet_01v8_lvt}
        {table kit sky130A}
        {table width 10}
        {table corners tt}
        {table temp {27 125}}
        {table l {0.15 0.25}}
        {table vds {0.2 0.6}}
        {table vsb {0 0.3}}
        {table vgs {0 0.1 0.2 0.3 0.4}}
        {table units {id_w uA/um gm_id 1/V gds_id 1/V cgg_w fF/um vth V}}
    }
    foreach temp {27 125} {
        foreach length {0.15 0.25} {
            foreach drain {0.2 0.6} {
                foreach bulk {0 0.3} {
                    set shifted [expr {$temp == 125 && $bulk == 0.3}]
                    set rising [expr {$length == 0.15}]
                    set id_w [expr {$shifted ? {0.001 0.01 0.1 1 10} : {0.01 0.1 1 10 100}}]
                    set gm_id [expr {$rising ? {20 25 24 26 10} : {20 26 24 25 10}}]
                    set gds [expr {($drain == 0.2) == $rising ? 1 : 3}]
                    set cgg [expr {($bulk == 0) == $rising ? 2 : 1}]
                    set vth [expr {$shifted ? 0.4 : 0.3}]
                    foreach quantity {id_w gm_id gds_id cgg_w vth} values [list $id_w $gm_id [lrepeat 5 $gds] [lrepeat 5 $cgg] [lrepeat 5 $vth]] {
                        lappend lines [list sweep tt $temp $length $drain $bulk $quantity $values]
                    }
                }
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write a copy of the small table with one edit
proc gmid_garble {from to edit} {
    set channel [open $from]
    set text [read $channel]
    close $channel
    set channel [open $to w]
    puts -nonewline $channel [apply [list text $edit] $text]
    close $channel
}

# Interpolate by hand on the small table, both orders of each bracket and of the peak
set gmid_small [file join $gmid_scratch small.tcl]
gmid_small_table $gmid_small
gmid::use nfet_01v8_lvt $gmid_small
set gmid_base {-corner tt -temp 27 -vsb 0 -vds 0.2}
set gmid_weight [expr {(sqrt(0.9) - sqrt(0.8)) / (sqrt(1.1) - sqrt(0.8))}]
case "gmid small: ID/W between VGS points, log rise" {
    gmid_near [gmid::lookup nfet_01v8_lvt id_w {*}$gmid_base -l 0.15 -vgs 0.15] [expr {sqrt(0.1 * 1)}] 1e-9 "ID/W at 0.15 V"
}
case "gmid small: gds/ID rising with VDS, ID/gds taken linear" {
    gmid_near [gmid::lookup nfet_01v8_lvt gds_id {*}$gmid_base -l 0.15 -vds 0.3 -vgs 0.2] [expr {1 / (0.75 / 1 + 0.25 / 3)}] 1e-9 "gds/ID at 0.3 V"
}
case "gmid small: gds/ID falling with VDS, ID/gds taken linear" {
    gmid_near [gmid::lookup nfet_01v8_lvt gds_id {*}$gmid_base -l 0.25 -vds 0.3 -vgs 0.2] [expr {1 / (0.75 / 3 + 0.25 / 1)}] 1e-9 "gds/ID at 0.3 V"
}
case "gmid small: cgg/W falling with VSB" {
    gmid_near [gmid::lookup nfet_01v8_lvt cgg_w {*}$gmid_base -l 0.15 -vsb 0.1 -vgs 0.2] [expr {2 - $gmid_weight}] 1e-9 "cgg/W at 0.1 V"
}
case "gmid small: cgg/W rising with VSB" {
    gmid_near [gmid::lookup nfet_01v8_lvt cgg_w {*}$gmid_base -l 0.25 -vsb 0.1 -vgs 0.2] [expr {1 + $gmid_weight}] 1e-9 "cgg/W at 0.1 V"
}
case "gmid small: VSB interpolated at equal overdrive" {
    set threshold [expr {0.3 + 0.1 * $gmid_weight}]
    gmid_near [gmid::lookup nfet_01v8_lvt vth -corner tt -temp 125 -l 0.15 -vds 0.2 -vsb 0.1 -vgs 0.25] $threshold 1e-9 "vth"
    gmid_near [gmid::lookup nfet_01v8_lvt id_w -corner tt -temp 125 -l 0.15 -vds 0.2 -vsb 0.1 -vgs 0.25] \
        [expr {10 ** (10 * (0.25 - 0.1 * $gmid_weight) - 2)}] 1e-6 "ID/W"
}
case "gmid small: later, larger peak is taken" {
    set gate [gmid::lookup nfet_01v8_lvt vgs {*}$gmid_base -l 0.15 -gmid 24.5]
    if {$gate <= 0.3 || $gate >= 0.4} {
        error "VGS $gate V, expected between 0.3 and 0.4 V"
    }
}
case "gmid small: earlier, larger peak is taken" {
    set gate [gmid::lookup nfet_01v8_lvt vgs {*}$gmid_base -l 0.25 -gmid 24.5]
    if {$gate <= 0.1 || $gate >= 0.2} {
        error "VGS $gate V, expected between 0.1 and 0.2 V"
    }
}
case "gmid small: the peak itself" {
    gmid_near [gmid::lookup nfet_01v8_lvt vgs {*}$gmid_base -l 0.15 -gmid 26] 0.3 1e-9 "VGS"
}
case "gmid small: just past the peak" {
    expect_error {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_base -l 0.15 -gmid 26.01} "gm/ID 26.01 1/V lies outside the table's 10 to 26 1/V"
}
case "gmid small: just past the bottom" {
    expect_error {gmid::lookup nfet_01v8_lvt vgs {*}$gmid_base -l 0.25 -gmid 9.99} "gm/ID 9.99 1/V lies outside the table's 10 to 26 1/V"
}

# Refuse garbled and missing table files
set gmid_garbles {
    "empty file"            {return ""}                                             "has no table key 'device'"
    "short sweep"           {regsub {id_w \{0.01 0.1 1 10 100\}} $text {id_w {0.01 0.1 1 10}}}  "4 values for 5 gate voltages"
    "word for a value"      {regsub { 25 24 } $text { 25 x }}                        "'x' is not a number"
    "zero ID/W"             {regsub {id_w \{0.01 } $text "id_w \{0 "}              "is not positive"
    "sweep dropped"         {regsub {sweep tt 27 0.15 0.2 0 vth [^\n]*\n} $text ""}   "has no sweep of vth at tt, 27 C, L 0.15, VDS 0.2, VSB 0"
    "sweep twice"           {regsub {(sweep tt 27 0.15 0.2 0 vth [^\n]*\n)} $text {\1\1}} "comes twice"
    "unknown line"          {regsub {sweep tt 125} $text {swep tt 125}}             "unknown line"
    "kit nokit"             {regsub {table kit sky130A} $text {table kit nokit}}     "was generated for kit 'nokit', not sky130A"
    "falling VDS grid"      {regsub {table vds \{0.2 0.6\}} $text {table vds {0.6 0.2}}} "the vds grid does not rise"
    "open brace"            {regsub {table width 10} $text "table width \{10"}        "not a list of words"
    "unknown corner"        {regsub {sweep tt 27 0.15 0.2 0 vth} $text {sweep ss 27 0.15 0.2 0 vth}} "corner 'ss' is not in the table's list"
    "temperature off grid"  {regsub {sweep tt 27 0.15 0.2 0 vth} $text {sweep tt 28 0.15 0.2 0 vth}} "temp '28' is not on the table's grid"
    "other units"           {regsub {cgg_w fF/um} $text {cgg_w pF/um}}                "gives units"
    "other device"          {regsub {table device nfet_01v8_lvt} $text {table device pfet_01v8_lvt}} "holds the table of pfet_01v8_lvt, not nfet_01v8_lvt"
    "sweep before header"   {regsub {(table units [^\n]*\n)(sweep [^\n]*\n)} $text {\2\1}} "a sweep comes before the table key 'units'"
    "key twice"             {regsub {(table width 10\n)} $text {\1\1}}                "table key 'width' comes twice"
}
set serial 0
foreach {name edit words} $gmid_garbles {
    set path [file join $gmid_scratch garbled_[incr serial].tcl]
    case "gmid table refused: $name" [list apply {{path edit words} {
        gmid_garble $::gmid_small $path $edit
        gmid::use nfet_01v8_lvt $path
        expect_error {gmid::lookup nfet_01v8_lvt vth -corner tt -temp 27 -l 0.15 -vds 0.2 -vsb 0 -vgs 0.2} $words
    }} $path $edit $words]
}
case "gmid table refused: missing file" {
    gmid::use nfet_01v8_lvt [file join $gmid_scratch absent.tcl]
    expect_error {gmid::lookup nfet_01v8_lvt vth -corner tt -temp 27 -l 0.15 -vds 0.2 -vsb 0 -vgs 0.2} "cannot read the gm/ID table"
}
gmid_committed

# Run the generator once into the scratch folder
set gmid_generated [file join $gmid_scratch generated]
case "gmid generator run" {
    set gmid_generator_output [exec tclsh tables/gmid.tcl -out $gmid_generated 2>@1]
    foreach corner {tt ss ff sf fs} {
        if {![regexp -line "^  $corner: swept 125 C, VSB 0.3 V \\(6/6\\)" $gmid_generator_output]} {
            error "no progress line for the last sweep of $corner"
        }
    }
}
foreach corner {tt ss ff sf fs} {
    case "gmid generator log of $corner shows one model load" [list apply {{folder} {
        set channel [open [file join $folder gmid.log]]
        set loads [gmid_gen::model_loads [read $channel]]
        close $channel
        if {$loads != 1} {
            error "$loads model loads"
        }
    }} [file join $gmid_generated run $corner]]
}
case "gmid generator counts two model loads" {
    if {[gmid_gen::model_loads "Circuit: * one\nswept\nCircuit: * two\n"] != 2} {
        error "two loads not counted"
    }
}
# Write a run log into its own folder and expect the run check to refuse it
proc gmid_refused_log {name text words} {
    set folder [file join $::gmid_scratch $name]
    file mkdir $folder
    set channel [open [file join $folder gmid.log] w]
    puts $channel $text
    close $channel
    expect_error [list gmid_gen::check_run $folder tt ok] $words
}
case "gmid generator refuses a log with two model loads" {
    gmid_refused_log two_loads "Circuit: * gm/ID sweep\nswept -40 C, VSB 0 V\nCircuit: * gm/ID sweep" \
        "the log shows 2 model loads, expected one"
}
case "gmid generator refuses a log with an error" {
    gmid_refused_log error_log "Circuit: * gm/ID sweep\nError: unknown subckt: sky130_fd_pr__nfet_01v8_lvt" \
        "ngspice reported Error: unknown subckt"
}

# Read sweep files that are garbled, cut or out of order
set gmid_sweep [file join $gmid_generated run tt sweep_27_0.txt]
proc gmid_sweep_copy {from to edit} {
    set channel [open $from]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [apply [list lines $edit] $lines]
    set channel [open $to w]
    puts $channel [join $lines \n]
    close $channel
    return $to
}
set gmid_sweeps {
    "rows reversed"     {concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]}  ok
    "row missing"       {lreplace $lines end end}                                        "holds 182 points, expected 183"
    "row twice"         {lreplace $lines end end [lindex $lines end-1]}                  "comes twice"
    "value garbled"     {lset lines 5 [lreplace [lindex $lines 5] 4 4 1.2e-3x]}          "'1.2e-3x' is not a number"
    "column missing"    {lset lines 5 [lrange [lindex $lines 5] 0 end-1]}                "27 fields, expected 28"
    "gate off grid"     {lset lines 5 [lreplace [lindex $lines 5] 1 1 0.081]}            "0.081 V is off the grid"
    "header other"      {lset lines 0 [lreplace [lindex $lines 0] 3 3 v(x)]}             "the header does not list the deck's vectors"
}
case "gmid sweep as written reads" {
    set gmid_sweep_data [gmid_gen::read_sweep $gmid_sweep [gmid_gen::vectors]]
}
set serial 0
foreach {name edit expect} $gmid_sweeps {
    set path [file join $gmid_scratch sweep_[incr serial].txt]
    case "gmid sweep $name" [list apply {{from path edit expect} {
        gmid_sweep_copy $from $path $edit
        if {$expect eq "ok"} {
            if {[lsort -stride 2 [gmid_gen::read_sweep $path [gmid_gen::vectors]]] ne [lsort -stride 2 $::gmid_sweep_data]} {
                error "the data differ from the sweep as written"
            }
        } else {
            expect_error [list gmid_gen::read_sweep $path [gmid_gen::vectors]] $expect
        }
    }} $gmid_sweep $path $edit $expect]
}

# Refuse a wrong kit, a missing kit and bad options, writing no table
set gmid_refusals {
    "-kit nokit"    {}          "kit 'nokit' is not supported, only sky130A"
    "-jobs 0"       {}          "-jobs '0' is not a whole number of at least 1"
    "-jobs two"     {}          "-jobs 'two' is not a whole number of at least 1"
    "-output x"     {}          "unknown option '-output'"
    "-jobs"         {}          "options come as -name value pairs"
    ""              {PDK_ROOT}  "PDK_ROOT is not set"
}
set serial 0
foreach {words unset expect} $gmid_refusals {
    set folder [file join $gmid_scratch refused [incr serial]]
    case "gmid generator refuses '$words' [expr {$unset ne {} ? "without $unset" : {}}]" [list apply {{words unset expect folder} {
        set command [list tclsh tables/gmid.tcl -out $folder {*}$words]
        if {$unset ne ""} {
            set command [list env -u $unset {*}$command]
        }
        if {![catch {exec {*}$command 2>@1} output]} {
            error "the generator ran: $output"
        }
        if {[string first "error: $expect" $output] < 0} {
            error "the output '[string trim $output]' does not say '$expect'"
        }
        if {[glob -nocomplain -directory $folder *.tcl] ne ""} {
            error "a refused run wrote a table"
        }
    }} $words $unset $expect $folder]
}

# Return the stored quantities of fresh operating points, one deck a corner and temperature
proc gmid_fresh {folder points} {
    set corners [kit::corners signoff/sro.limits.toml]
    set groups {}
    set order 0
    foreach point $points {
        dict lappend groups [list [dict get $point corner] [dict get $point temp]] [dict set point order $order]
        incr order
    }
    set results [lrepeat [llength $points] {}]
    dict for {group members} $groups {
        lassign $group corner temp
        set run [file join $folder $corner$temp]
        file mkdir $run
        set lines [list "* fresh operating points at $corner, $temp C"]
        lappend lines {*}[kit::models [dict get $corners $corner]] ".temp $temp"
        set prints {}
        set serial 0
        foreach point $members {
            incr serial
            dict with point {
                set sign [expr {[string match pfet* $device] ? -1 : 1}]
                lappend lines "Vg$serial g$serial 0 [expr {$sign * $vgs}]" "Vd$serial d$serial 0 [expr {$sign * $vds}]"
                lappend lines "Vb$serial b$serial 0 [expr {-$sign * $vsb}]"
                lappend lines "XM$serial d$serial g$serial 0 b$serial sky130_fd_pr__$device w=10 l=$l"
                foreach parameter {id gm gds cgg vth} {
                    lappend prints "print @m.xm$serial.msky130_fd_pr__$device\[$parameter\]"
                }
            }
        }
        lappend lines ".control" "op" {*}$prints ".endc" ".end"
        set channel [open [file join $run op.sp] w]
        puts $channel [join $lines \n]
        close $channel
        set text [kit::ngspice $run [file join $run op.sp]]

        set serial 0
        foreach point $members {
            incr serial
            set values {}
            foreach parameter {id gm gds cgg vth} {
                set name "@m.xm$serial.msky130_fd_pr__[dict get $point device]\[$parameter\]"
                set found [regexp -all -inline -line "^[string map {. \\. [ \\[ ] \\] @ \\@} $name] = (\\S+)\$" $text]
                if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
                    error "no single value of $name in $run"
                }
                lappend values [lindex $found 1]
            }
            lset results [dict get $point order] [gmid_gen::quantities $values]
        }
    }
    return $results
}

# Return the relative error of each looked-up quantity against a fresh point
proc gmid_errors {looked fresh} {
    set errors {}
    foreach quantity {id_w gm_id gds_id cgg_w vth} value $fresh {
        dict set errors $quantity [expr {abs([dict get $looked $quantity] - $value) / abs($value)}]
    }
    return $errors
}

# Look up one nfet and one pfet point between grid points in VDS, VSB and VGS
set gmid_points {
    nfet {device nfet_01v8_lvt corner ss temp 125 l 0.25 vds 0.5 vsb 0.2 gmid 15}
    pfet {device pfet_01v8_lvt corner fs temp -40 l 0.35 vds 0.45 vsb 0.1 gmid 12}
}
set gmid_looked {}
case "gmid points looked up" {
    foreach {name point} $gmid_points {
        dict with point {
            dict set gmid_looked $name [gmid::point $device -corner $corner -temp $temp -l $l -vds $vds -vsb $vsb -gmid $gmid]
        }
    }
}

# Run each point, and the same bias with its corner, temperature or device swapped
set gmid_fresh_runs {}
case "gmid fresh operating points run" {
    set runs {}
    foreach {name point} $gmid_points {
        set bias [dict merge $point [list vgs [dict get $gmid_looked $name vgs]]]
        set other [expr {[dict get $point device] eq "nfet_01v8_lvt" ? {pfet_01v8_lvt} : {nfet_01v8_lvt}}]
        lappend runs [dict merge $bias {case same}]
        lappend runs [dict merge $bias {case corner corner tt}]
        lappend runs [dict merge $bias {case temp temp 27}]
        lappend runs [dict merge $bias [list case device device $other l 0.35]]
        lappend runs [dict merge $bias {case grid vds 0.6}]
    }
    foreach result [gmid_fresh [file join $gmid_scratch fresh] [lmap run $runs {dict remove $run case}]] run $runs {
        dict set gmid_fresh_runs [dict get $run device]/[dict get $run case]/[dict get $run gmid] $result
    }
}
foreach {name point} $gmid_points {
    set key [dict get $point device]/same/[dict get $point gmid]
    case "gmid $name point printed" [list apply {{name key} {
        puts "      looked up: [dict map {quantity value} [dict get $::gmid_looked $name] {format %.4g $value}]"
        puts "      fresh .op: [lmap value [dict get $::gmid_fresh_runs $key] {format %.4g $value}]"
    }} $name $key]
    foreach quantity {id_w gm_id gds_id cgg_w vth} index {0 1 2 3 4} {
        case "gmid_op_${name}_$quantity" [list apply {{name key quantity index} {
            gmid_near [dict get $::gmid_looked $name $quantity] [lindex [dict get $::gmid_fresh_runs $key] $index] 0.01 \
                "$quantity looked up against the fresh .op"
        }} $name $key $quantity $index]
    }
    foreach swap {corner temp device} {
        set device [dict get $point device]
        if {$swap eq "device"} {
            set device [expr {$device eq "nfet_01v8_lvt" ? "pfet_01v8_lvt" : "nfet_01v8_lvt"}]
        }
        set swapped $device/$swap/[dict get $point gmid]

        # Count a swap as caught only by a quantity that agrees within 1 % when nothing is swapped
        case "gmid $name point tells a swapped $swap by more than 1 %" [list apply {{name key swapped} {
            set same [gmid_errors [dict get $::gmid_looked $name] [dict get $::gmid_fresh_runs $key]]
            set other [gmid_errors [dict get $::gmid_looked $name] [dict get $::gmid_fresh_runs $swapped]]
            set caught {}
            dict for {quantity error} $other {
                if {[dict get $same $quantity] <= 0.01 && $error > 0.01} {
                    lappend caught "$quantity [format %.1f [expr {$error * 100}]] %"
                }
            }
            if {$caught eq ""} {
                error "no quantity that agrees unswapped moves by more than 1 %"
            }
            puts "      caught by [join $caught {, }]"
        }} $name $key $swapped]
    }
}

# Show that the error of the pfet point comes from VDS between grid points
case "gmid pfet point at the VDS grid point 0.6 V within 1 % in ID/W and gds/ID" {
    set point [dict get $gmid_points pfet]
    dict with point {
        set looked [gmid::point $device -corner $corner -temp $temp -l $l -vds 0.6 -vsb $vsb -vgs [dict get $gmid_looked pfet vgs]]
    }
    set fresh [dict get $gmid_fresh_runs pfet_01v8_lvt/grid/12]
    gmid_near [dict get $looked id_w] [lindex $fresh 0] 0.01 "ID/W at VSD 0.6 V"
    gmid_near [dict get $looked gds_id] [lindex $fresh 2] 0.01 "gds/ID at VSD 0.6 V"
}

# Measure the interpolation error over a seeded sample of saturated points
proc gmid_sample {folder count} {
    expr {srand(20261220)}
    set sample {}
    while {[llength $sample] < $count} {
        set device [expr {rand() < 0.75 ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
        set lengths [expr {$device eq "pfet_01v8_lvt" ? {0.35} : {0.15 0.25 0.5 1.0}}]
        set point [dict create device $device \
            corner [lindex {tt ss ff sf fs} [expr {int(rand() * 5)}]] \
            temp [lindex {-40 27 125} [expr {int(rand() * 3)}]] \
            l [lindex $lengths [expr {int(rand() * [llength $lengths])}]] \
            vds [format %.3f [expr {0.2 + 0.8 * rand()}]] \
            vsb [format %.3f [expr {0.3 * rand()}]] \
            vgs [format %.3f [expr {0.15 + rand()}]]]
        dict with point {
            set looked [gmid::point $device -corner $corner -temp $temp -l $l -vds $vds -vsb $vsb -vgs $vgs]
        }

        # Keep points at least 0.15 V into saturation
        if {[dict get $point vds] - ([dict get $point vgs] - [dict get $looked vth]) >= 0.15} {
            lappend sample [list $point $looked]
        }
    }
    set errors {}
    foreach fresh [gmid_fresh $folder [lmap entry $sample {lindex $entry 0}]] entry $sample {
        foreach quantity {id_w gm_id gds_id cgg_w vth} value $fresh {
            dict lappend errors $quantity [expr {abs([dict get [lindex $entry 1] $quantity] - $value) / abs($value) * 100}]
        }
    }
    set medians {}
    foreach quantity {id_w gm_id gds_id cgg_w vth} {
        set sorted [lsort -real [dict get $errors $quantity]]
        set median [lindex $sorted [expr {$count / 2}]]
        puts [format "      %-7s median %.2f %%, 90th percentile %.2f %%, largest %.2f %%" $quantity $median \
            [lindex $sorted [expr {$count * 9 / 10}]] [lindex $sorted end]]
        dict set medians $quantity $median
    }
    return $medians
}

case "gmid sample of 60 points against fresh .op" {
    set high {}
    dict for {quantity median} [gmid_sample [file join $gmid_scratch sample] 60] {
        if {$quantity ne "gds_id" && $median > 1} {
            lappend high "$quantity median [format %.2f $median] %"
        }
    }
    if {$high ne ""} {
        error [join $high {, }]
    }
}
